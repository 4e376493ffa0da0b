// SPICE parameter files
#pragma once

#include <string>

namespace ribtx4 {

// Value of ".param NAME = VALUE" in a SPICE include file, with VALUE a number
// and an optional scale suffix (f p n u m k meg g). A missing file, a missing
// name, a name given twice or a value that is not a number fails.
double read_spice_parameter(const std::string& path, const std::string& name);

}  // namespace ribtx4
