#pragma once

#include <ostream>
#include <string>
#include <vector>

namespace meas {

// exit status 0, or 2 with a message on err and nothing on out
int run_estmeas(const std::vector<std::string>& args, std::ostream& out, std::ostream& err);

}
