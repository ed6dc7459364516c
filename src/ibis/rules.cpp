#include "ibis/rules.h"

#include "common/error.h"
#include "common/text.h"
#include "ibis/number.h"

#include <cmath>

namespace dd::ibis {

namespace {

// IBIS Version 5.1, Section 3: ASCII only, no control characters but tabs
bool printable(char c)
{
    return (c >= 0x20 && c <= 0x7e) || c == '\t';
}

bool blank(char c)
{
    return c == ' ' || c == '\t';
}

std::string quoted(const std::string& text)
{
    return "\"" + text + "\"";
}

std::string characters_problem(const std::string& what, const std::string& text)
{
    for (char c : text) {
        if (!printable(c))
            return what + " " + quoted(text) + " holds a character that is not printable ASCII";
        if (c == '|')
            return what + " " + quoted(text) + " holds \"|\", which starts a comment";
    }
    return "";
}

void require(const std::string& problem)
{
    if (!problem.empty())
        throw Error(problem);
}

void require_finite(const std::string& what, double value)
{
    if (!std::isfinite(value))
        throw Error(what + " is " + figure_number(value) + ", not a finite number");
}

// the order must hold for the written six digits, which two close doubles can share
void check_iv_table(const std::string& table, const std::vector<IvRow>& rows)
{
    if (rows.size() > max_iv_rows)
        throw Error(table + " has " + std::to_string(rows.size()) + " rows; an I-V table holds at most " +
                    std::to_string(max_iv_rows));
    if (rows.size() < 2)
        throw Error(table + " has " + std::to_string(rows.size()) + " rows; an I-V table needs at least 2");
    for (std::size_t i = 0; i < rows.size(); ++i) {
        const std::string row = table + " row " + std::to_string(i + 1);
        require_finite(row + ": the voltage", rows[i].voltage);
        require_finite(row + ": the current", rows[i].current);
        if (i > 0 && !(as_written(rows[i].voltage) > as_written(rows[i - 1].voltage)))
            throw Error(row + ": the voltage " + ibis_number(rows[i].voltage) + " does not increase over " +
                        ibis_number(rows[i - 1].voltage) + " as written with six digits");
    }
}

void check_waveform(const std::string& table, const Waveform& wave)
{
    require_finite(table + ": R_fixture", wave.r_fixture);
    if (!(wave.r_fixture > 0))
        throw Error(table + ": R_fixture is " + ibis_number(wave.r_fixture) + "; it must be above 0");
    require_finite(table + ": V_fixture", wave.v_fixture);
    if (wave.rows.size() > max_vt_rows)
        throw Error(table + " has " + std::to_string(wave.rows.size()) + " rows; a V-t table holds at most " +
                    std::to_string(max_vt_rows));
    if (wave.rows.size() < 2)
        throw Error(table + " has " + std::to_string(wave.rows.size()) + " rows; a V-t table needs at least 2");
    for (std::size_t i = 0; i < wave.rows.size(); ++i) {
        const std::string row = table + " row " + std::to_string(i + 1);
        require_finite(row + ": the time", wave.rows[i].time);
        require_finite(row + ": the voltage", wave.rows[i].voltage);
        if (i > 0 && !(as_written(wave.rows[i].time) > as_written(wave.rows[i - 1].time)))
            throw Error(row + ": the time " + ibis_number(wave.rows[i].time) + " does not increase over " +
                        ibis_number(wave.rows[i - 1].time) + " as written with six digits");
    }
}

void check_waveforms(const std::string& keyword, const std::vector<Waveform>& waves)
{
    if (waves.empty())
        throw Error("the model has no " + keyword + "; the writer needs at least one");
    if (waves.size() > max_waveforms)
        throw Error("the model has " + std::to_string(waves.size()) + " " + keyword + " tables; IBIS allows " +
                    std::to_string(max_waveforms));
    for (std::size_t i = 0; i < waves.size(); ++i)
        check_waveform(keyword + " " + std::to_string(i + 1) + " of " + std::to_string(waves.size()), waves[i]);
}

void check_ramp(const Ramp& ramp)
{
    const struct {
        const char* name;
        double value;
    } parts[] = {{"dV of dV/dt_r", ramp.dv_rise},
                 {"dt of dV/dt_r", ramp.dt_rise},
                 {"dV of dV/dt_f", ramp.dv_fall},
                 {"dt of dV/dt_f", ramp.dt_fall},
                 {"R_load", ramp.r_load}};
    for (const auto& part : parts) {
        require_finite(std::string("[Ramp]: ") + part.name, part.value);
        if (!(part.value > 0))
            throw Error(std::string("[Ramp]: ") + part.name + " is " + ibis_number(part.value) +
                        "; it must be above 0");
    }
}

}

double as_written(double value)
{
    return parse_ibis_number(ibis_number(value));
}

bool same_word(const std::string& a, const std::string& b)
{
    return lower(a) == lower(b);
}

bool reserved_word(const std::string& word)
{
    return same_word(word, "POWER") || same_word(word, "GND") || same_word(word, "NC") || same_word(word, "NA");
}

std::string file_name_problem(const std::string& name)
{
    if (name.empty())
        return "[File Name] is empty";
    std::string problem = characters_problem("[File Name]", name);
    if (!problem.empty())
        return problem;
    for (char c : name) {
        if (blank(c))
            return "[File Name] " + quoted(name) + " holds white space";
        if (c == '/' || c == '\\')
            return "[File Name] " + quoted(name) + " is a path, not a file name";
    }
    // Section 3: file names are lower case; Section 4, [File Name]: a .ibs file ends in .ibs
    if (name != lower(name))
        return "[File Name] " + quoted(name) + " is not lower case";
    if (name.size() <= 4 || name.compare(name.size() - 4, 4, ".ibs") != 0)
        return "[File Name] " + quoted(name) + " does not end in .ibs";
    return "";
}

std::string name_problem(const std::string& what, const std::string& name, std::size_t max)
{
    if (name.empty())
        return what + " is empty";
    std::string problem = characters_problem(what, name);
    if (!problem.empty())
        return problem;
    for (char c : name) {
        if (blank(c))
            return what + " " + quoted(name) + " holds white space";
    }
    if (name.size() > max)
        return what + " " + quoted(name) + " has " + std::to_string(name.size()) + " characters; IBIS allows " +
               std::to_string(max);
    return "";
}

std::string text_problem(const std::string& what, const std::string& text)
{
    if (text.empty())
        return what + " is empty";
    std::string problem = characters_problem(what, text);
    if (!problem.empty())
        return problem;
    if (blank(text.front()) || blank(text.back()))
        return what + " " + quoted(text) + " starts or ends with white space, which a reader drops";
    return "";
}

std::string note_problem(const std::string& line)
{
    std::string problem = text_problem("the [Notes] line", line);
    if (!problem.empty())
        return problem;
    if (line.front() == '[')
        return "the [Notes] line " + quoted(line) + " starts with \"[\" and would read as a keyword";
    if (line.size() > max_line)
        return "the [Notes] line " + quoted(line) + " has " + std::to_string(line.size()) +
               " characters; IBIS allows " + std::to_string(max_line) + " a line";
    return "";
}

std::string temperature_problem(double celsius)
{
    if (!std::isfinite(celsius))
        return "[Temperature Range] is " + figure_number(celsius) + ", not a finite number";
    if (celsius < min_temperature)
        return "[Temperature Range] is " + spice_number(celsius) + " C, below absolute zero (" +
               spice_number(min_temperature) + " C)";
    if (celsius > max_temperature)
        return "[Temperature Range] is " + spice_number(celsius) + " C, above " + spice_number(max_temperature) +
               " C; IBIS gives it in degrees C, not in kelvin";
    return "";
}

bool model_type_taken(const std::string& type)
{
    return type == "Output" || type == "3-state" || type == "I/O";
}

void check_writable(const File& file)
{
    require(file_name_problem(file.file_name));
    require(text_problem("[File Rev]", file.file_rev));
    if (!file.date.empty())
        require(text_problem("[Date]", file.date));
    if (!file.source.empty())
        require(text_problem("[Source]", file.source));
    for (const std::string& line : file.notes)
        require(note_problem(line));

    require(name_problem("the component name", file.component, max_name));
    require(text_problem("[Manufacturer]", file.manufacturer));
    require(name_problem("the pin name", file.pin, max_pin));
    require(name_problem("the signal name", file.signal, max_name));
    for (const char* supply : {power_pin, ground_pin}) {
        if (same_word(file.pin, supply) || same_word(file.signal, supply))
            throw Error("the pad's pin or signal is named " + std::string(supply) +
                        ", which the writer keeps for a supply pin");
    }

    const Model& model = file.model;
    require(name_problem("the model name", model.name, max_name));
    if (reserved_word(model.name))
        throw Error("the model name " + quoted(model.name) + " is a reserved word of IBIS");
    if (!model_type_taken(model.model_type))
        throw Error("Model_type " + quoted(model.model_type) + " is not one of Output, 3-state, I/O");
    if (model.model_type == "I/O" && (!model.vinl || !model.vinh))
        throw Error(std::string("the I/O model ") + model.name + " has no " + (!model.vinl ? "Vinl" : "Vinh") +
                    "; without it board tools fall back on 0.8 V and 2.0 V, which no run produced");
    if (model.vinl)
        require_finite("Vinl", *model.vinl);
    if (model.vinh)
        require_finite("Vinh", *model.vinh);
    if (model.vinl && model.vinh && !(as_written(*model.vinl) < as_written(*model.vinh)))
        throw Error("Vinl " + ibis_number(*model.vinl) + " is not below Vinh " + ibis_number(*model.vinh));
    require_finite("C_comp", model.c_comp);
    if (model.c_comp < 0)
        throw Error("C_comp is " + ibis_number(model.c_comp) + "; it must not be negative");
    require_finite("[Voltage Range]", model.voltage_range);
    if (!(model.voltage_range > 0))
        throw Error("[Voltage Range] is " + ibis_number(model.voltage_range) + "; it must be above 0");
    if (model.temperature_range)
        require(temperature_problem(*model.temperature_range));

    check_iv_table("[Pulldown]", model.pulldown);
    check_iv_table("[Pullup]", model.pullup);
    check_iv_table("[GND Clamp]", model.gnd_clamp);
    check_iv_table("[POWER Clamp]", model.power_clamp);
    check_ramp(model.ramp);
    check_waveforms("[Rising Waveform]", model.rising);
    check_waveforms("[Falling Waveform]", model.falling);
}

}
