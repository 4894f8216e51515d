#include <iostream>
#include <string>
#include <vector>

#include "meas/cli.hpp"

int main(int argc, char** argv)
{
    const std::vector<std::string> args(argv + 1, argv + argc);
    return meas::run_estmeas(args, std::cout, std::cerr);
}
