// Bench fixtures of the lane program
#include "lane/fixture.hpp"

#include <sstream>
#include <stdexcept>

namespace ribtx4 {

namespace {

// Trim bits from the logic, MSB first
std::string code_sources(const std::string& prefix, const std::string& pin, int code, double vdd)
{
    if (code < 0 || code > 31)
        throw std::invalid_argument("trim code out of range");
    std::ostringstream text;
    for (int bit = 4; bit >= 0; --bit) {
        const double volts = (code >> bit) & 1 ? vdd : 0.0;
        text << "v" << prefix << bit << " " << prefix << "_source" << bit << " 0 " << volts << "\n"
             << "r" << prefix << bit << " " << prefix << "_source" << bit << " " << pin << bit << " "
             << logic_source_ohm << "\n";
    }
    return text.str();
}

std::string control_source(const std::string& name, double volts)
{
    std::ostringstream text;
    text << "v" << name << " " << name << "_source 0 " << volts << "\n"
         << "r" << name << " " << name << "_source " << name << " " << logic_source_ohm << "\n";
    return text.str();
}

std::string supplies_and_references(const Corner& corner)
{
    std::ostringstream text;
    text << "\n* Supplies and bench references\n"
         << "vser vdd_ser 0 " << corner.vdd << "\n"
         << "vdrv vdd_drv 0 " << corner.vdd << "\n"
         << "vaux vdd_aux 0 " << corner.vdd << "\n"
         << "vtop ref_top 0 " << reference_top_v << "\n"
         << "vbottom ref_bot 0 " << reference_bottom_v << "\n"
         << "iref vdd_drv iref " << reference_current_a << "\n";
    return text.str();
}

std::string pads_channel_far_end(const Corner& corner)
{
    std::ostringstream text;
    text << "\n* Pads, channel and far end\n"
         << ".include \"" << corner.root << "/channel/flex_channel.spice\"\n"
         << "cpadp padp 0 " << pad_capacitance_f << "\n"
         << "cpadn padn 0 " << pad_capacitance_f << "\n"
         << "xchannel padp padn farp farn flex_channel\n"
         << "cfarp farp 0 " << pad_capacitance_f << "\n"
         << "cfarn farn 0 " << pad_capacitance_f << "\n"
         << "rfar farp farn " << far_end_ohm << "\n";
    return text.str();
}

}  // namespace

double logic_clock_to_output(const std::string& process)
{
    // Estimates from the standard-cell Liberty until the flow gives its own delays
    if (process == "ss")
        return 1.4e-9;
    if (process == "ff")
        return 0.45e-9;
    return 0.8e-9;
}

std::string static_fixture(const Corner& corner, const Codes& codes, int level)
{
    if (level < 0 || level > 3)
        throw std::invalid_argument("level index out of range");
    const double vdd = corner.vdd;
    const int msb = level >> 1, lsb = level & 1;
    std::ostringstream text;
    text << supplies_and_references(corner);

    // Static symbol into the predrivers through the data source impedance
    text << "\n* Held symbol\n"
         << "vdm dm_source 0 " << msb * vdd << "\n"
         << "vdmb dmb_source 0 " << (1 - msb) * vdd << "\n"
         << "vdl dl_source 0 " << lsb * vdd << "\n"
         << "vdlb dlb_source 0 " << (1 - lsb) * vdd << "\n"
         << "rdm dm_source dm 50\nrdmb dmb_source dmb 50\nrdl dl_source dl 50\nrdlb dlb_source dlb 50\n"
         << "xpredriver_m0 dm dmb pa_m pb_m na_m nb_m vdd_ser 0 tx_predriver\n"
         << "xpredriver_m1 dm dmb pa_m pb_m na_m nb_m vdd_ser 0 tx_predriver\n"
         << "xpredriver_l dl dlb pa_l pb_l na_l nb_l vdd_ser 0 tx_predriver\n";

    // Output stage at the codes under trial
    text << "\n* Output stage\n"
         << code_sources("tm", "trim_m", codes.msb, vdd) << code_sources("tl", "trim_l", codes.lsb, vdd)
         << control_source("en", vdd)
         << "xdriver pa_m pb_m na_m nb_m pa_l pb_l na_l nb_l trim_m4 trim_m3 trim_m2 trim_m1 trim_m0 "
            "trim_l4 trim_l3 trim_l2 trim_l1 trim_l0 en iref tc padp padn vdd_drv 0 tx_driver\n";
    text << pads_channel_far_end(corner);
    text << "\n* Trim reference\n"
         << "xladder ref_top ref_bot t1p t3p tc t3n t1n 0 tx_ladder\n";
    return text.str();
}

std::string decision_deck(const Corner& corner, const Codes& codes, const Comparison& comparison)
{
    const double vdd = corner.vdd;
    std::ostringstream text;
    text << static_fixture(corner, codes, comparison.level);
    // Keep the comparator's 2 ns reset phase and 1.5 ns between the swap change and the second
    // decision: with 0.45 ns and 0.3 ns the swap-high decision repeated the swap-low one. The
    // operating point starts in reset, so the first phase is 1 ns.
    text << "\n* Comparator, clocked twice with swap low then high\n"
         << code_sources("tc", "ctrim", codes.comparator, vdd)
         << control_source("comp_en", vdd)
         << control_source("sel", comparison.inner ? vdd : 0.0)
         << control_source("neg", comparison.negative ? vdd : 0.0)
         << control_source("short", comparison.shorted ? vdd : 0.0)
         << "vswap swap_source 0 pwl(0 0 3.5n 0 3.55n " << vdd << ")\n"
         << "rswap swap_source swap " << logic_source_ohm << "\n"
         << "vclk clk_source 0 pulse(0 " << vdd << " 1n 50p 50p 1.95n 4n)\n"
         << "rclk clk_source clk 50\n"
         << "xcomparator padp padn t1p t1n t3p t3n tc comp_en sel neg swap short "
            "ctrim4 ctrim3 ctrim2 ctrim1 ctrim0 clk out vdd_aux 0 tx_comparator\n"
         << "* Synchroniser flop input\n"
         << "cout out 0 5f\n"
         << ".tran 50p 7n\n"
         << ".meas tran decision_swap_low find v(out) at=2.95n\n"
         << ".meas tran decision_swap_high find v(out) at=6.95n\n";
    return text.str();
}

std::string level_deck(const Corner& corner, const Codes& codes, int level)
{
    std::ostringstream text;
    text << static_fixture(corner, codes, level);
    text << "\n* Comparator idle, loading the pads\n"
         << code_sources("tc", "ctrim", codes.comparator, corner.vdd)
         << control_source("comp_en", 0.0) << control_source("sel", 0.0) << control_source("neg", 0.0)
         << control_source("short", 0.0) << control_source("swap", 0.0) << control_source("clk", 0.0)
         << "xcomparator padp padn t1p t1n t3p t3n tc comp_en sel neg swap short "
            "ctrim4 ctrim3 ctrim2 ctrim1 ctrim0 clk out vdd_aux 0 tx_comparator\n"
         << "cout out 0 5f\n"
         << ".control\n"
         << "op\n"
         << "let near_level = v(padp) - v(padn)\n"
         << "let far_level = v(farp) - v(farn)\n"
         << "let near_common = (v(padp) + v(padn)) / 2\n"
         << "print near_level far_level near_common\n"
         << ".endc\n";
    return text.str();
}

std::string lane_deck(const Corner& corner, const Codes& codes, double stop_s)
{
    const double vdd = corner.vdd;
    std::ostringstream text;
    text << ".include \"" << corner.root << "/circuits/tx_serializer.spice\"\n"
         << ".include \"" << corner.root << "/circuits/tx_lane.spice\"\n"
         << ".include \"" << corner.root << "/benches/datapath_cosim.spice\"\n";
    text << supplies_and_references(corner);

    // One time base: CK250 and the four 500 MHz phases, 50 ps edges, 50 ohm
    text << "\n* Bench clocks\n"
         << "vck250 ck250_source 0 pulse(0 " << vdd << " 1n 50p 50p 1.95n 4n)\n"
         << "vp0 p0_source 0 pulse(0 " << vdd << " 1n 50p 50p 0.95n 2n)\n"
         << "vp90 p90_source 0 pulse(0 " << vdd << " 1.5n 50p 50p 0.95n 2n)\n"
         << "vp180 p180_source 0 pulse(0 " << vdd << " 0n 50p 50p 0.95n 2n)\n"
         << "vp270 p270_source 0 pulse(0 " << vdd << " 0.5n 50p 50p 0.95n 2n)\n";
    for (const char* clock : {"ck250", "p0", "p90", "p180", "p270"})
        text << "r" << clock << " " << clock << "_source " << clock << " 50\n";

    // Data path, co-simulated, outputs delayed by the corner's clock-to-output
    text << "\n* Data path\n"
         << "vrst rst_source 0 pwl(0 0 8n 0 8.05n " << vdd << ")\n"
         << "vlogic vdd_logic 0 " << vdd << "\n"
         << "vprbs prbs_en 0 " << vdd << "\n"
         << "xlogic ck250_source rst_source prbs_en dm0 dm1 dm2 dm3 dm4 dm5 dm6 dm7 "
            "dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 vdd_logic 0 datapath_cosim tco="
         << logic_clock_to_output(corner.process) << "\n";

    // Lane at the trained codes, comparator idle
    text << "\n* Lane\n"
         << code_sources("tm", "trim_m", codes.msb, vdd) << code_sources("tl", "trim_l", codes.lsb, vdd)
         << code_sources("tc", "ctrim", codes.comparator, vdd)
         << control_source("en", vdd) << control_source("comp_en", 0.0) << control_source("sel", 0.0)
         << control_source("neg", 0.0) << control_source("short", 0.0) << control_source("swap", 0.0)
         << control_source("comp_clk", 0.0)
         << "xlane dm0 dm1 dm2 dm3 dm4 dm5 dm6 dm7 dl0 dl1 dl2 dl3 dl4 dl5 dl6 dl7 ck250 p0 p90 p180 p270 "
            "trim_m4 trim_m3 trim_m2 trim_m1 trim_m0 trim_l4 trim_l3 trim_l2 trim_l1 trim_l0 en iref "
            "ref_top ref_bot comp_en sel neg swap short ctrim4 ctrim3 ctrim2 ctrim1 ctrim0 comp_clk comp_out "
            "padp padn vdd_ser vdd_drv vdd_aux 0 tx_lane\n"
         << "ccomp_out comp_out 0 5f\n";
    text << pads_channel_far_end(corner);
    text << "\n* Transient\n"
         << ".save v(padp) v(padn) v(farp) v(farn) i(vser) i(vdrv)\n"
         << ".tran 10p " << stop_s << "\n";
    return text.str();
}

}  // namespace ribtx4
