// SPICE parameter file tests
#include <catch2/catch_approx.hpp>
#include <catch2/catch_test_macros.hpp>

#include <filesystem>
#include <fstream>

#include "measure/parameters.hpp"

using Catch::Approx;
using ribtx4::read_spice_parameter;

namespace {

std::string write_file(const std::string& name, const std::string& text)
{
    const auto path = std::filesystem::temp_directory_path() / ("ribtx4_parameters_" + name + ".spice");
    std::ofstream(path) << text;
    return path.string();
}

}  // namespace

TEST_CASE("parameters are read with their scale")
{
    const std::string path = write_file("scaled",
                                        "* delays\n"
                                        ".param tco_ss_hot = 1.234n\n"
                                        ".param tco_ff_cold = 450p\n"
                                        ".PARAM Tco_tt = 0.8e-9\n");
    CHECK(read_spice_parameter(path, "tco_ss_hot") == Approx(1.234e-9));
    CHECK(read_spice_parameter(path, "tco_ff_cold") == Approx(0.45e-9));
    CHECK(read_spice_parameter(path, "tco_tt") == Approx(0.8e-9));
}

TEST_CASE("a name that is a prefix of another is not taken for it")
{
    const std::string path = write_file("prefix", ".param tco_ss_hot = 2n\n.param tco_ss = 1n\n");
    CHECK(read_spice_parameter(path, "tco_ss") == Approx(1e-9));
    CHECK(read_spice_parameter(path, "tco_ss_hot") == Approx(2e-9));
}

TEST_CASE("missing or garbled parameters fail")
{
    const std::string path = write_file("garbled",
                                        ".param tco_tt = fast\n"
                                        ".param tco_ss_hot = 1.2x\n"
                                        ".param tco_ss_cold 1.2n\n"
                                        ".param tco_ff_cold = 1n\n"
                                        ".param tco_ff_cold = 2n\n");
    CHECK_THROWS(read_spice_parameter(path, "tco_tt"));
    CHECK_THROWS(read_spice_parameter(path, "tco_ss_hot"));
    CHECK_THROWS(read_spice_parameter(path, "tco_ss_cold"));
    CHECK_THROWS(read_spice_parameter(path, "tco_ff_cold"));
    CHECK_THROWS(read_spice_parameter(path, "tco_x1"));
    CHECK_THROWS(read_spice_parameter("/nonexistent/ribtx4_delays.spice", "tco_tt"));
}
