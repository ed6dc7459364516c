#include "bench/ibis_extraction.h"

#include "bench/costs.h"
#include "common/error.h"
#include "common/files.h"
#include "common/text.h"
#include "ibis/format.h"
#include "ibis/table.h"
#include "spice/waveform.h"

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <future>
#include <iostream>
#include <map>
#include <sstream>

namespace dd::bench {

namespace fs = std::filesystem;

namespace {

std::string job_name(const netlist::Pad& pad, const std::string& what)
{
    return pad.name + ".ibis." + what;
}

std::vector<ibis::IvRow> rows_of(const std::vector<double>& voltage, const std::vector<double>& current)
{
    if (current.size() != voltage.size())
        throw Error("an I-V table has " + std::to_string(voltage.size()) + " voltages and " +
                    std::to_string(current.size()) + " currents");
    std::vector<ibis::IvRow> rows;
    for (std::size_t i = 0; i < voltage.size(); ++i)
        rows.push_back({voltage[i], current[i]});
    std::sort(rows.begin(), rows.end(), [](const ibis::IvRow& a, const ibis::IvRow& b) { return a.voltage < b.voltage; });
    return rows;
}

void require_same_grid(const StateRun& a, const StateRun& b, bool power)
{
    auto voltage = [&](const StateRun& run) -> const std::vector<double>& { return power ? run.power_voltage : run.voltage; };
    for (const StateRun* run : {&a, &b}) {
        const std::vector<double>& pad = power ? run->power_pad_current : run->pad_current;
        const std::vector<double>& gnd = power ? run->power_gnd_current : run->gnd_current;
        if (voltage(*run).empty())
            throw Error(std::string("the driver ") + state_name(run->state) + " state has no " +
                        (power ? "POWER" : "ground") + "-referenced I-V sweep");
        if (pad.size() != voltage(*run).size() || gnd.size() != voltage(*run).size())
            throw Error(std::string("the I-V sweep of the driver ") + state_name(run->state) +
                        " state has not one current of each kind for each voltage");
    }
    if (voltage(a) != voltage(b))
        throw Error(std::string("the I-V sweeps of the driver ") + state_name(a.state) + " and " + state_name(b.state) +
                    " states do not share their pad voltages");
}

// the settled level before the next edge, and the band that counts as settled around it
double level_before(const VtRecord& record, double time)
{
    return measure::value_at(record.time, record.pad, time);
}


double interpolate_time(const std::vector<ibis::VtRow>& rows, double level, measure::Edge edge)
{
    std::vector<double> t;
    std::vector<double> v;
    for (const ibis::VtRow& row : rows) {
        t.push_back(row.time);
        v.push_back(row.voltage);
    }
    std::optional<double> at = measure::crossing(t, v, level, edge, t.front());
    if (!at)
        throw Error("a V-t table never crosses " + spice_number(level) + " V");
    return *at;
}

}

const char* state_name(DriverState state)
{
    switch (state) {
    case DriverState::Low: return "low";
    case DriverState::High: return "high";
    case DriverState::Off: return "off";
    }
    return "";
}

std::vector<double> iv_voltages(double span)
{
    // each voltage from its index, so that no step error adds up along the sweep
    std::vector<double> voltages;
    double step = 3 * span / (iv_rows - 1);
    for (int i = 0; i < iv_rows; ++i)
        voltages.push_back(std::round((-span + i * step) * 1e9) / 1e9);
    return voltages;
}

std::vector<double> power_pad_voltages(double iovdd, double span)
{
    std::vector<double> table = iv_voltages(span);
    std::vector<double> pad;
    for (auto row = table.rbegin(); row != table.rend(); ++row)
        pad.push_back(std::round((iovdd - *row) * 1e9) / 1e9);
    return pad;
}

std::vector<double> judged_voltages(double iovdd)
{
    return {0.25 * iovdd, 0.5 * iovdd, 0.75 * iovdd};
}

double admittance_bias(DriverState state, double iovdd)
{
    switch (state) {
    case DriverState::Low: return 0;
    case DriverState::High: return iovdd;
    case DriverState::Off: return iovdd / 2;
    }
    return 0;
}

double capacitance_of(double admittance_imag, double frequency)
{
    return admittance_imag / (2 * M_PI * frequency);
}

double c2p_level(DriverState state, const Supplies& supplies)
{
    return state == DriverState::High ? supplies.vdd : 0;
}

std::string state_sources(const netlist::Pad& pad, DriverState state, const Supplies& supplies)
{
    if (netlist::has_port(pad, "c2p_en")) {
        double enable = state == DriverState::Off ? 0 : supplies.vdd;
        return "vc2p_en c2p_en vss " + spice_number(enable);
    }
    if (state != DriverState::Off)
        return "";
    return "vhold_ngate x1." + pad.ngate + " 0 0\nvhold_pgate x1." + pad.pgate + " 0 " + spice_number(supplies.iovdd);
}

namespace {

// the pad and its sources in one driver state, as the DC decks take them
std::map<std::string, std::string> state_values(const netlist::Pad& pad, DriverState state, const Supplies& supplies)
{
    return {{"pad", pad.name},
            {"state", state_name(state)},
            {"iovdd", spice_number(supplies.iovdd)},
            {"vdd", spice_number(supplies.vdd)},
            {"c2p", spice_number(c2p_level(state, supplies))},
            {"state_sources", state_sources(pad, state, supplies)},
            {"pad_nodes", netlist::port_list(pad)}};
}

}

namespace {

// one DC sweep of the pad over the given voltages, written to file
std::string sweep_lines(const std::vector<double>& voltages, double span, const std::string& file)
{
    // the sweep stops half a step past its last row, because ngspice drops a last point that the
    // printed step's rounding carries past the stop (3.6 V gives 99 rows to 7.2 V)
    double step = 3 * span / (iv_rows - 1);
    return "dc vpad " + spice_number(voltages.front()) + " " + spice_number(voltages.back() + 0.5 * step) + " " +
           spice_number(step) + "\nwrdata " + file + " i(vpad) i(viovss)";
}

bool swept_from_ground(DriverState state)
{
    return state != DriverState::High;
}

bool swept_from_power(DriverState state)
{
    return state != DriverState::Low;
}

// the currents of one sweep, checked row by row against the voltages it was asked for
void read_sweep(const spice::Result& result, const std::string& job, const std::string& file,
                const std::vector<double>& voltages, std::vector<double>& pad_current, std::vector<double>& gnd_current)
{
    spice::Waveform iv = spice::read_wrdata(result.output(file), "v-sweep");
    const std::vector<double>& swept = iv.time();
    const std::vector<double>& leaving_pad = iv.column("i(vpad)");
    const std::vector<double>& leaving_iovss = iv.column("i(viovss)");
    if (swept.size() != voltages.size())
        throw Error(job + ": the I-V sweep in " + file + " has " + std::to_string(swept.size()) + " rows, not " +
                    std::to_string(voltages.size()));
    for (std::size_t i = 0; i < swept.size(); ++i) {
        if (std::abs(swept[i] - voltages[i]) > 1e-6)
            throw Error(job + ": row " + std::to_string(i + 1) + " of the I-V sweep in " + file + " is at " +
                        spice_number(swept[i]) + " V, not " + spice_number(voltages[i]) + " V");
        if (!std::isfinite(leaving_pad[i]) || !std::isfinite(leaving_iovss[i]))
            throw Error(job + ": row " + std::to_string(i + 1) + " of the I-V sweep in " + file +
                        " holds a current that is not a number");
        pad_current.push_back(-leaving_pad[i]);
        gnd_current.push_back(leaving_iovss[i]);
    }
}

}

spice::Job dc_job(const netlist::Pad& pad, DriverState state, const DeckFiles& files, const Supplies& supplies,
                  double span)
{
    std::string sweeps;
    if (swept_from_ground(state))
        sweeps += "* ground-referenced rows\n" + sweep_lines(iv_voltages(span), span, "iv.txt") + "\n";
    if (swept_from_power(state))
        sweeps += "* POWER-referenced rows, at VDDQ less each table voltage\n" +
                  sweep_lines(power_pad_voltages(supplies.iovdd, span), span, "iv_power.txt") + "\n";

    std::map<std::string, std::string> values = state_values(pad, state, supplies);
    values.insert({{"sweeps", sweeps},
                   {"bias", spice_number(admittance_bias(state, supplies.iovdd))},
                   {"frequency", spice_number(admittance_frequency)}});

    spice::Job job;
    job.name = job_name(pad, std::string("dc_") + state_name(state));
    job.deck = spice::render(spice::deck_template("ibis_dc.sp"), values, "ibis_dc.sp");

    // DC and AC only, so the kit's antenna diode model is used as shipped
    job.inputs = {{"header.spice", files.header}, {"netlist.sp", files.netlist}};
    if (swept_from_ground(state))
        job.outputs.push_back("iv.txt");
    if (swept_from_power(state))
        job.outputs.push_back("iv_power.txt");
    job.cost = dc_run_seconds;
    return job;
}

StateRun read_dc(const netlist::Pad& pad, DriverState state, const spice::Result& result, const Supplies& supplies,
                 double span)
{
    const std::string job = job_name(pad, std::string("dc_") + state_name(state));
    StateRun run;
    run.state = state;
    if (swept_from_ground(state)) {
        run.voltage = iv_voltages(span);
        read_sweep(result, job, "iv.txt", run.voltage, run.pad_current, run.gnd_current);
    }
    if (swept_from_power(state)) {
        run.power_voltage = power_pad_voltages(supplies.iovdd, span);
        read_sweep(result, job, "iv_power.txt", run.power_voltage, run.power_pad_current, run.power_gnd_current);
    }

    run.bias = admittance_bias(state, supplies.iovdd);
    run.admittance_real = result.finite("admittance_real");
    run.admittance_imag = result.finite("admittance_imag");
    run.capacitance = capacitance_of(run.admittance_imag, admittance_frequency);
    if (!(run.capacitance > 0))
        throw Error(job + ": the pad's capacitance " + spice_number(run.capacitance) + " F is not positive");
    return run;
}

std::vector<ibis::IvRow> pulldown_rows(const StateRun& low, const StateRun& off)
{
    require_same_grid(low, off, false);
    std::vector<double> current;
    for (std::size_t i = 0; i < low.voltage.size(); ++i)
        current.push_back(low.pad_current[i] - off.pad_current[i]);
    return rows_of(low.voltage, current);
}

std::vector<ibis::IvRow> pullup_rows(const StateRun& high, const StateRun& off, double iovdd)
{
    require_same_grid(high, off, true);
    std::vector<double> voltage;
    std::vector<double> current;
    for (std::size_t i = 0; i < high.power_voltage.size(); ++i) {
        voltage.push_back(std::round((iovdd - high.power_voltage[i]) * 1e9) / 1e9);
        current.push_back(high.power_pad_current[i] - off.power_pad_current[i]);
    }
    return rows_of(voltage, current);
}

std::vector<ibis::IvRow> gnd_clamp_rows(const StateRun& off)
{
    require_same_grid(off, off, false);
    return rows_of(off.voltage, off.gnd_current);
}

std::vector<ibis::IvRow> power_clamp_rows(const StateRun& off, double iovdd)
{
    require_same_grid(off, off, true);
    std::vector<double> voltage;
    std::vector<double> current;
    for (std::size_t i = 0; i < off.power_voltage.size(); ++i) {
        voltage.push_back(std::round((iovdd - off.power_voltage[i]) * 1e9) / 1e9);
        current.push_back(off.power_pad_current[i] - off.power_gnd_current[i]);
    }
    return rows_of(voltage, current);
}

double c_comp_of(const StateRun& low, const StateRun& high, const StateRun& off)
{
    return (low.capacitance + high.capacitance + off.capacitance) / 3;
}

spice::Job vt_job(const netlist::Pad& pad, Load load, const DeckFiles& files, const Supplies& supplies, const EdgeTiming& timing)
{
    std::map<std::string, std::string> values = stimulus_values(timing);
    values.insert({{"pad", pad.name},
                   {"levels", dc_high_block(timing, supplies.vdd)},
                   {"load", load_name(load)},
                   {"iovdd", spice_number(supplies.iovdd)},
                   {"vdd", spice_number(supplies.vdd)},
                   {"enable", enable_source(pad, supplies)},
                   {"pad_nodes", netlist::port_list(pad)},
                   {"load_element", load_element(load, supplies.iovdd)}});

    spice::Job job;
    job.name = timed_name(job_name(pad, std::string("vt_") + load_name(load)), timing);
    job.deck = spice::render(spice::deck_template("ibis_vt.sp"), values, "ibis_vt.sp");
    job.inputs = files.inputs();
    job.outputs = {"vt.txt"};
    job.cost = transient_setup_seconds + pad_costs(pad).point;
    return job;
}

VtRecord read_vt(const netlist::Pad& pad, Load load, const spice::Result& result, const Supplies& supplies,
                 const EdgeTiming& timing)
{
    if (!is_vt_fixture(load))
        throw Error(job_name(pad, "vt") + ": the V-t fixtures are the vss and upper loads, not " + load_name(load));
    EdgeTiming echoed = echoed_timing(result.log, result.job);
    if (echoed.doublings != timing.doublings)
        throw Error(result.job + ": the run echoed " + std::to_string(echoed.doublings) + " doublings, but is read at "
                    + std::to_string(timing.doublings));
    spice::Waveform wave = spice::read_wrdata(result.output("vt.txt"));

    VtRecord record;
    record.load = load;
    record.r_fixture = 50;
    record.v_fixture = fixture_voltage(load, supplies.iovdd);
    record.time = wave.time();
    record.pad = wave.column("v(pad)");
    record.timing = timing;
    if (record.time.empty() || record.time.back() < timing.stop() * (1 - 1e-9))
        throw Error(result.job + ": the V-t record ends before " + spice_number(timing.stop()) + " s");
    try {
        record.settle = run_settle(record.time, record.pad, result.finite("dc_high"), timing);
    } catch (const Error& error) {
        throw Error(result.job + ": " + error.what());
    }
    return record;
}

double edge_start(measure::Edge edge)
{
    return EdgeTiming{}.start(edge);
}

double settle_time(const VtRecord& record, measure::Edge edge)
{
    double start = record.timing.start(edge);
    double end = record.timing.next(edge);
    double before = level_before(record, start);
    double after = level_before(record, end);
    double swing = std::abs(after - before);

    // the last sample in the window outside the band around the final level
    double last_out = start;
    for (std::size_t i = 0; i < record.time.size(); ++i) {
        double t = record.time[i];
        if (t < start || t > end)
            continue;
        if (!measure::settled(after, record.pad[i], swing))
            last_out = t;
    }
    if (last_out >= end - Timing::settle_window)
        throw Error(std::string("the pad into the ") + load_name(record.load) + " load has not settled " +
                    spice_number(Timing::settle_window) + " s before the edge that follows its " + measure::edge_name(edge) +
                    " edge");
    return last_out - start;
}

double table_window(const std::vector<VtRecord>& records, measure::Edge edge)
{
    if (records.empty())
        throw Error(std::string("no V-t record for the ") + measure::edge_name(edge) + " edge");
    const EdgeTiming& timing = records.front().timing;
    for (const VtRecord& record : records) {
        if (record.timing.doublings != timing.doublings)
            throw Error("the V-t records of one model were run at different edge spacings");
    }
    double longest_allowed = timing.next(edge) - timing.start(edge);
    for (const VtRecord& record : records) {
        if (record.settle && !record.settle->edge(edge).settled)
            return longest_allowed;
    }

    double longest = 0;
    for (const VtRecord& record : records)
        longest = std::max(longest, settle_time(record, edge));
    if (!(longest > 0))
        throw Error(std::string("the pad never leaves its level on the ") + measure::edge_name(edge) + " edge");
    double window = std::ceil(1.5 * longest / 0.1e-9 - 1e-9) * 0.1e-9;
    return std::min(window, longest_allowed);
}

std::vector<ibis::VtRow> vt_rows(const VtRecord& record, measure::Edge edge, double window)
{
    double start = record.timing.start(edge);
    double step = window / (ibis::max_vt_rows - 1);
    std::vector<ibis::VtRow> rows;
    for (std::size_t i = 0; i < ibis::max_vt_rows; ++i) {
        double time = std::round(i * step * 1e15) / 1e15;
        rows.push_back({time, measure::value_at(record.time, record.pad, start + time)});
    }
    return rows;
}

ibis::Ramp ramp_of(const std::vector<ibis::VtRow>& rising, const std::vector<ibis::VtRow>& falling, double r_load)
{
    auto slew = [](const std::vector<ibis::VtRow>& rows, measure::Edge edge, double& dv, double& dt) {
        double first = rows.front().voltage;
        double last = rows.back().voltage;
        double swing = last - first;
        if ((edge == measure::Edge::Rise) != (swing > 0))
            throw Error(std::string("the ") + measure::edge_name(edge) + " V-t table moves the wrong way");
        double t20 = interpolate_time(rows, first + 0.2 * swing, edge);
        double t80 = interpolate_time(rows, first + 0.8 * swing, edge);
        dv = 0.6 * std::abs(swing);
        dt = t80 - t20;
    };
    ibis::Ramp ramp;
    slew(rising, measure::Edge::Rise, ramp.dv_rise, ramp.dt_rise);
    slew(falling, measure::Edge::Fall, ramp.dv_fall, ramp.dt_fall);
    ramp.r_load = r_load;
    return ramp;
}

spice::Job direct_job(const netlist::Pad& pad, DriverState state, const DeckFiles& files, const Supplies& supplies)
{
    std::string point_template = spice::deck_template("ibis_direct_point.sp");
    std::string points;
    std::vector<double> voltages = judged_voltages(supplies.iovdd);
    for (std::size_t i = 0; i < voltages.size(); ++i) {
        points += spice::render(point_template, {{"voltage", spice_number(voltages[i])}, {"index", std::to_string(i)}},
                                "ibis_direct_point.sp");
    }

    std::map<std::string, std::string> values = state_values(pad, state, supplies);
    values.insert({"points", points});

    spice::Job job;
    job.name = job_name(pad, std::string("direct_") + state_name(state));
    job.deck = spice::render(spice::deck_template("ibis_direct.sp"), values, "ibis_direct.sp");
    job.inputs = {{"header.spice", files.header}, {"netlist.sp", files.netlist}};
    job.cost = dc_run_seconds;
    return job;
}

DirectRun read_direct(const netlist::Pad&, DriverState state, const spice::Result& result, const Supplies& supplies)
{
    DirectRun run;
    run.state = state;
    run.voltage = judged_voltages(supplies.iovdd);
    for (std::size_t i = 0; i < run.voltage.size(); ++i)
        run.pad_current.push_back(-result.finite("pad_current_" + std::to_string(i)));
    return run;
}

double error_pct(double table, double direct)
{
    if (!std::isfinite(table) || !std::isfinite(direct))
        throw Error("a table check holds a current that is not a number");
    if (direct == 0)
        return table == 0 ? 0 : INFINITY;
    return 100 * std::abs(table - direct) / std::abs(direct);
}

double worst_error_pct(const std::vector<TableCheck>& checks)
{
    if (checks.empty())
        throw Error("no table check to judge");
    double worst = 0;
    for (const TableCheck& check : checks) {
        if (std::isnan(check.error_pct))
            throw Error("a table check at " + spice_number(check.pad_voltage) + " V has no error figure");
        worst = std::max(worst, check.error_pct);
    }
    return worst;
}

namespace {

std::vector<TableCheck> check_table(const std::vector<ibis::IvRow>& table, const DirectRun& on, const DirectRun& off,
                                    bool from_power, double iovdd)
{
    if (on.voltage != off.voltage || on.pad_current.size() != on.voltage.size() ||
        off.pad_current.size() != off.voltage.size())
        throw Error("the direct DC runs of the two driver states do not share their pad voltages");
    std::vector<TableCheck> checks;
    for (std::size_t i = 0; i < on.voltage.size(); ++i) {
        TableCheck check;
        check.pad_voltage = on.voltage[i];
        check.table_voltage = from_power ? iovdd - on.voltage[i] : on.voltage[i];
        check.table = ibis::current_at(table, check.table_voltage);
        check.direct = on.pad_current[i] - off.pad_current[i];
        check.error_pct = error_pct(check.table, check.direct);
        checks.push_back(check);
    }
    return checks;
}

}

std::vector<TableCheck> check_pulldown(const std::vector<ibis::IvRow>& table, const DirectRun& low, const DirectRun& off)
{
    return check_table(table, low, off, false, 0);
}

std::vector<TableCheck> check_pullup(const std::vector<ibis::IvRow>& table, const DirectRun& high, const DirectRun& off,
                                     double iovdd)
{
    return check_table(table, high, off, true, iovdd);
}

std::string model_file_name(const std::string& pad)
{
    return lower(pad) + ".ibs";
}

std::string model_type(netlist::Role role)
{
    switch (role) {
    case netlist::Role::Output: return "Output";
    case netlist::Role::ThreeState: return "3-state";
    case netlist::Role::InOut: return "I/O";
    }
    return "";
}

std::string models_dir(const std::string& build_dir, const Corner& corner)
{
    return build_dir + "/models/" + corner.name;
}

ibis::File ibis_file(const netlist::Pad& pad, const Corner& corner, const StateRun& low, const StateRun& high,
                     const StateRun& off, const std::vector<VtRecord>& records, const ReceiverResult* receiver)
{
    const Supplies& supplies = corner.supplies;
    ibis::File file;
    file.file_name = model_file_name(pad.name);
    file.file_rev = "1.0";
    file.date = "";
    file.source = "delaydroop, from ngspice runs of the kit netlist at corner " + corner.name;
    // two lines, because a line of a [Notes] text holds at most 120 characters
    file.notes = {"Corner " + corner.name + ", the operating point of " + corner.liberty + ".",
                  "Models " + corner.mos + ", " + corner.res + ", " + corner.cap + ", " + corner.hbt + ", " + corner.dio + ", " +
                      spice_number(supplies.temp) + " C, VDDQ " + spice_number(supplies.iovdd) + " V, core supply " +
                      spice_number(supplies.vdd) + " V.",
                  "This file holds that corner alone, so its min and max columns are given as NA.",
                  "No package parasitics: the benches have none."};
    file.component = pad.name;
    file.manufacturer = "IHP sg13g2_io (ihp-sg13g2)";
    file.pin = "pad";
    file.signal = "pad";

    ibis::Model& model = file.model;
    model.name = pad.name;
    model.model_type = model_type(pad.role);
    model.c_comp = c_comp_of(low, high, off);
    model.voltage_range = supplies.iovdd;
    model.temperature_range = supplies.temp;
    if (pad.has_receiver) {
        if (!receiver || receiver->pad != pad.name)
            throw Error("the model of " + pad.name + " needs its receiver's thresholds");
        model.vinl = receiver->vinl;
        model.vinh = receiver->vinh;
        ibis::ReceiverThresholds thresholds;
        thresholds.vth = receiver->vth;
        thresholds.vth_min = receiver->vth_process_min;
        thresholds.vth_max = receiver->vth_process_max;
        thresholds.vinh_dc = receiver->vinh - receiver->vth;
        thresholds.vinl_dc = receiver->vinl - receiver->vth;
        thresholds.threshold_sensitivity = receiver->threshold_sensitivity;
        thresholds.reference_supply = "Ext_ref";
        model.receiver_thresholds = thresholds;
        model.external_reference = ibis::Columns{supplies.vdd, {}, {}};
    }

    model.pulldown = pulldown_rows(low, off);
    model.pullup = pullup_rows(high, off, supplies.iovdd);
    model.gnd_clamp = gnd_clamp_rows(off);
    model.power_clamp = power_clamp_rows(off, supplies.iovdd);

    double window_rise = table_window(records, measure::Edge::Rise);
    double window_fall = table_window(records, measure::Edge::Fall);
    for (const VtRecord& record : records) {
        ibis::Waveform wave;
        wave.r_fixture = record.r_fixture;
        wave.v_fixture = record.v_fixture;
        wave.rows = vt_rows(record, measure::Edge::Rise, window_rise);
        model.rising.push_back(wave);
        wave.rows = vt_rows(record, measure::Edge::Fall, window_fall);
        model.falling.push_back(wave);
    }
    for (std::size_t i = 0; i < records.size(); ++i) {
        if (records[i].load == Load::Vss)
            model.ramp = ramp_of(model.rising[i].rows, model.falling[i].rows, records[i].r_fixture);
    }
    return file;
}

std::string IbisResult::unsettled(measure::Edge edge) const
{
    std::string text;
    for (const auto& [load, settle] : vt_settle) {
        if (settle.edge(edge).settled)
            continue;
        text += std::string(text.empty() ? "" : "; ") + "V-t fixture " + load_name(load) + ": " + unsettled_text(settle, edge);
    }
    return text;
}

std::vector<IbisResult> run_ibis(const Kit& kit, const std::vector<std::string>& pads, spice::Runner& runner,
                                 const std::string& build_dir)
{
    const double span = highest_iovdd();
    std::vector<const netlist::Pad*> chosen;
    std::vector<DeckFiles> files;
    std::vector<spice::Job> untimed;
    for (const std::string& name : pads) {
        const netlist::Pad& pad = netlist::find_pad(kit.pads, name);
        chosen.push_back(&pad);
        files.push_back(deck_files(pad.name, build_dir, kit.corner));
        for (DriverState state : driver_states)
            untimed.push_back(dc_job(pad, state, files.back(), kit.supplies, span));
        for (DriverState state : driver_states)
            untimed.push_back(direct_job(pad, state, files.back(), kit.supplies));
    }

    // the receiver's sweeps and operating points go on the queue beside the other runs
    std::vector<std::string> with_receiver;
    for (const netlist::Pad* pad : chosen) {
        if (pad->has_receiver)
            with_receiver.push_back(pad->name);
    }
    std::future<std::vector<ReceiverResult>> receivers = std::async(std::launch::async, [&] {
        return with_receiver.empty() ? std::vector<ReceiverResult>{} : run_receiver(kit, with_receiver, runner, build_dir);
    });

    // the DC and AC runs join the first round of the V-t fixtures, so that it is one queue as before
    std::vector<spice::Result> untimed_outcomes;
    bool first_round = true;
    auto run_round = [&](const std::vector<spice::Job>& timed) {
        std::vector<spice::Job> jobs = timed;
        if (first_round)
            jobs.insert(jobs.end(), untimed.begin(), untimed.end());
        for (spice::Job& job : jobs)
            job.waiting = playback_seconds * static_cast<double>(pads.size());
        name_corner(jobs, kit.corner);
        std::vector<spice::Result> results = runner.run_every(jobs);
        if (first_round) {
            untimed_outcomes.assign(results.begin() + static_cast<std::ptrdiff_t>(timed.size()), results.end());
            results.resize(timed.size());
            first_round = false;
        }
        return results;
    };
    std::vector<std::vector<VtRecord>> records(chosen.size());
    auto jobs_of = [&](std::size_t unit, const EdgeTiming& timing) {
        std::vector<spice::Job> jobs;
        for (Load load : vt_fixtures)
            jobs.push_back(vt_job(*chosen[unit], load, files[unit], kit.supplies, timing));
        return jobs;
    };
    auto check = [&](std::size_t unit, const std::vector<spice::Result>& results, const EdgeTiming& timing) {
        records[unit].clear();
        bool settled = true;
        for (std::size_t i = 0; i < results.size(); ++i) {
            records[unit].push_back(read_vt(*chosen[unit], vt_fixtures[i], results[i], kit.supplies, timing));
            settled = settled && records[unit].back().settle->settled();
        }
        return settled;
    };
    std::vector<TimedRun> timed;
    try {
        timed = run_doubling(chosen.size(), jobs_of, check, run_round);
    } catch (...) {
        receivers.wait();
        throw;
    }
    std::vector<ReceiverResult> receiver_results = receivers.get();

    std::vector<IbisResult> results;
    std::string model_dir = models_dir(build_dir, kit.corner);
    fs::create_directories(model_dir);
    std::size_t next = 0;
    for (std::size_t p = 0; p < chosen.size(); ++p) {
        const netlist::Pad* pad = chosen[p];
        IbisResult result;
        result.pad = pad->name;
        result.low = read_dc(*pad, DriverState::Low, untimed_outcomes[next++], kit.supplies, span);
        result.high = read_dc(*pad, DriverState::High, untimed_outcomes[next++], kit.supplies, span);
        result.off = read_dc(*pad, DriverState::Off, untimed_outcomes[next++], kit.supplies, span);
        DirectRun direct_low = read_direct(*pad, DriverState::Low, untimed_outcomes[next++], kit.supplies);
        DirectRun direct_high = read_direct(*pad, DriverState::High, untimed_outcomes[next++], kit.supplies);
        DirectRun direct_off = read_direct(*pad, DriverState::Off, untimed_outcomes[next++], kit.supplies);
        result.vt_timing = timed[p].timing;
        for (const VtRecord& record : records[p])
            result.vt_settle.push_back({record.load, *record.settle});

        for (const ReceiverResult& receiver : receiver_results) {
            if (receiver.pad == pad->name)
                result.receiver = receiver;
        }
        ibis::File file = ibis_file(*pad, kit.corner, result.low, result.high, result.off, records[p],
                                    result.receiver ? &*result.receiver : nullptr);
        result.path = model_dir + "/" + file.file_name;
        ibis::write_ibis_file(file, result.path);

        // the tables are judged as a reader of the file gets them
        result.file = ibis::parse_ibis_file(result.path);
        if (ibis::write_ibis(result.file) != read_file(result.path))
            throw Error(result.path + ": the model written again from its parse differs from the file");
        result.window_rise = result.file.model.rising.front().rows.back().time;
        result.window_fall = result.file.model.falling.front().rows.back().time;

        result.pulldown_checks = check_pulldown(result.file.model.pulldown, direct_low, direct_off);
        result.pullup_checks = check_pullup(result.file.model.pullup, direct_high, direct_off, kit.supplies.iovdd);
        result.ibis_pulldown_pct = worst_error_pct(result.pulldown_checks);
        result.ibis_pullup_pct = worst_error_pct(result.pullup_checks);
        results.push_back(result);
    }
    return results;
}

void print_ibis_figures(std::ostream& out, const IbisResult& result)
{
    const ibis::Model& model = result.file.model;
    out << "ibis_pulldown_pct = " << figure_number(result.ibis_pulldown_pct) << "\n";
    out << "ibis_pullup_pct = " << figure_number(result.ibis_pullup_pct) << "\n";
    out << "c_comp_pf = " << figure_number(model.c_comp * 1e12) << "\n";
    out << "ramp_rise_ps = " << figure_number(model.ramp.dt_rise * 1e12) << "\n";
    out << "ramp_fall_ps = " << figure_number(model.ramp.dt_fall * 1e12) << "\n";
    out << "vt_window_rise_ns = " << figure_number(result.window_rise * 1e9) << "\n";
    out << "vt_window_fall_ns = " << figure_number(result.window_fall * 1e9) << "\n";
    out << "vt_settle_doublings = " << result.vt_timing.doublings << "\n";
    for (const auto& [load, settle] : result.vt_settle) {
        for (measure::Edge edge : {measure::Edge::Rise, measure::Edge::Fall}) {
            out << "vt_settle_" << load_name(load) << "_" << measure::edge_name(edge)
                << "_mv = " << figure_number(settle.edge(edge).distance() * 1e3) << "\n";
        }
    }
    for (measure::Edge edge : {measure::Edge::Rise, measure::Edge::Fall}) {
        std::string unsettled = result.unsettled(edge);
        if (!unsettled.empty())
            std::cerr << result.pad << " never settled: " << unsettled << "\n";
    }
    if (result.receiver)
        print_receiver_figures(out, *result.receiver);
}

std::string ibis_report(const std::vector<IbisResult>& results)
{
    std::ostringstream text;
    text << "## IBIS models\n\n"
         << "Each model is extracted at this corner and written to `build/models/<corner>/`, with the corner's VDDQ in [Voltage Range] and its temperature in [Temperature Range]. C_comp is the mean of the "
            "pad's capacitance with the driver low (pad at 0 V), high (pad at VDDQ) and off (pad at VDDQ/2), each from "
            "the imaginary part of the pad admittance at "
         << fixed(admittance_frequency / 1e6, 0)
         << " MHz. [Ramp] is the 20 % to 80 % slew into the `vss` load. The V-t tables are taken into the `vss` fixture (50 ohm to "
            "ground) and the `upper` fixture (50 ohm to 0.7 of VDDQ), start at the stimulus edge and hold 1000 rows over "
            "their window.\n\n"
         << "| pad | model type | C_comp (pF) | low (pF) | high (pF) | off (pF) | ramp rise (ps) | ramp fall (ps) | "
            "window rise (ns) | window fall (ns) | Vinl (V) | Vinh (V) |\n"
         << "|---|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|\n";
    for (const IbisResult& result : results) {
        const ibis::Model& model = result.file.model;
        text << "| " << result.pad << " | " << model.model_type << " | " << fixed(model.c_comp * 1e12, 3) << " | "
             << fixed(result.low.capacitance * 1e12, 3) << " | " << fixed(result.high.capacitance * 1e12, 3) << " | "
             << fixed(result.off.capacitance * 1e12, 3) << " | " << fixed(model.ramp.dt_rise * 1e12, 1) << " | "
             << fixed(model.ramp.dt_fall * 1e12, 1) << " | " << fixed(result.window_rise * 1e9, 1) << " | "
             << fixed(result.window_fall * 1e9, 1) << " | " << (model.vinl ? fixed(*model.vinl, 3) : "n/a") << " | "
             << (model.vinh ? fixed(*model.vinh, 3) : "n/a") << " |\n";
    }

    text << "\nThe fixture runs start with the c2p edges " << fixed(first_spacing * 1e9, 0)
         << " ns apart. While either fixture's pad is not within 1 mV or 0.5 % of the swing, whichever is larger, of "
            "the DC level of the state an edge ends in when the next edge starts (the stop, after the fall), both run "
            "again with the spacing doubled, at most "
         << most_doublings << " times. An edge still short after that is listed, and its playback row fails.\n\n"
         << "| pad | edge spacing (ns) | never settled |\n|---|---:|---|\n";
    for (const IbisResult& result : results) {
        std::string unsettled;
        for (measure::Edge edge : {measure::Edge::Rise, measure::Edge::Fall}) {
            std::string text_of_edge = result.unsettled(edge);
            if (!text_of_edge.empty())
                unsettled += (unsettled.empty() ? "" : "; ") + text_of_edge;
        }
        text << "| " << result.pad << " | " << fixed(result.vt_timing.spacing() * 1e9, 0) << " | "
             << (unsettled.empty() ? "none" : unsettled) << " |\n";
    }

    text << "\nThe written [Pulldown] and [Pullup] tables, read back from the file and interpolated linearly, are "
            "judged against direct DC runs of the pad at 25 %, 50 % and 75 % of VDDQ (driver on less driver off). "
            "The limit is 1 %.\n\n"
         << "| pad | table | pad voltage (V) | table (mA) | direct (mA) | error (%) |\n"
         << "|---|---|---:|---:|---:|---:|\n";
    for (const IbisResult& result : results) {
        for (const auto& [name, checks] : {std::pair{"[Pulldown]", &result.pulldown_checks},
                                           std::pair{"[Pullup]", &result.pullup_checks}}) {
            for (const TableCheck& check : *checks) {
                text << "| " << result.pad << " | " << name << " | " << fixed(check.pad_voltage, 3) << " | "
                     << fixed(check.table * 1e3, 4) << " | " << fixed(check.direct * 1e3, 4) << " | "
                     << fixed(check.error_pct, 4) << " |\n";
            }
        }
    }
    return text.str();
}

}
