#pragma once

#include <ostream>
#include <string>
#include <vector>

namespace model {

// exit status 0, or 2 with a message on err; a failed fit still leaves the trajectory written
int run_estmodel(const std::vector<std::string>& args, std::ostream& out, std::ostream& err);

}
