#include <iostream>
#include <string>
#include <vector>

#include "model/cli.hpp"

int main(int argc, char** argv)
{
    const std::vector<std::string> args(argv + 1, argv + argc);
    return model::run_estmodel(args, std::cout, std::cerr);
}
