// Block figures as JSON
#pragma once

#include <string>

#include <nlohmann/json.hpp>

#include "model/figures.hpp"

namespace ribtx4::model {

nlohmann::ordered_json figures_to_json(const BlockFigures& figures);

// Objects one key a line in their own order, arrays of plain values on one line
std::string format_json(const nlohmann::ordered_json& value, int indent = 0);

}  // namespace ribtx4::model
