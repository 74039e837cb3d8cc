// Vector file reader for canter_driver.sv, called through DPI. Verilator's own $fopen and
// $readmemh need a simulation context that d_cosim's shim does not keep, so a bad file would
// crash or hang ngspice instead of failing the run.

#include <cctype>
#include <cstdio>
#include <fstream>
#include <sstream>
#include <string>
#include <vector>

static std::vector<int> words;

// Number of lines read, or -1 if the file is missing or a line is not three hex fields.
extern "C" int canter_vectors_load(const char *path)
{
    std::ifstream file(path);
    std::string line;

    words.clear();
    if (!file) {
        std::fprintf(stderr, "canter_driver: %s can't be read\n", path);
        return -1;
    }
    for (int number = 1; std::getline(file, line); ++number) {
        line = line.substr(0, line.find("//"));
        std::istringstream fields(line);
        std::string field;
        int count = 0;
        while (fields >> field) {
            std::size_t used = 0;
            unsigned long value = 0;
            try {
                value = std::stoul(field, &used, 16);
            } catch (...) {
                used = 0;
            }
            // control and address are one digit each, data a 16-bit word
            if (used != field.size() || count >= 3 || value > (count < 2 ? 0xfUL : 0xffffUL)) {
                std::fprintf(stderr, "canter_driver: %s line %d is not a vector\n", path, number);
                words.clear();
                return -1;
            }
            words.push_back(static_cast<int>(value));
            ++count;
        }
        if (count != 0 && count != 3) {
            std::fprintf(stderr, "canter_driver: %s line %d is not a vector\n", path, number);
            words.clear();
            return -1;
        }
    }
    return static_cast<int>(words.size() / 3);
}

extern "C" int canter_vectors_word(int index)
{
    return index < static_cast<int>(words.size()) ? words[index] : -1;
}
