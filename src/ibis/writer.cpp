#include "ibis/format.h"

#include "common/error.h"
#include "common/files.h"
#include "ibis/number.h"
#include "ibis/rules.h"

#include <filesystem>
#include <initializer_list>
#include <sstream>

// The layout follows IBIS Version 5.1: Section 3 (General Syntax Rules and Guidelines) for keywords
// in brackets from column 1, "|" comments and lines of at most 120 characters; Section 4 (File
// Header Information) for [IBIS Ver], [File Name], [File Rev], [Date], [Source] and [Notes];
// Section 5 (Component Description) for [Component], [Manufacturer], [Package] and [Pin]; and
// Section 6 (Model Statement) for [Model] with Model_type, Vinl, Vinh and C_comp, [Voltage Range],
// [Temperature Range], the four I-V tables, [Ramp] with dV/dt_r, dV/dt_f and R_load, and the
// [Rising Waveform] and [Falling Waveform] tables with R_fixture and V_fixture, whose V_fixture_min
// and V_fixture_max are optional and left out. [Temperature Range] is optional too and is written
// only when the model has a temperature.

namespace dd::ibis {

namespace {

constexpr std::size_t keyword_width = 17;
constexpr std::size_t column_width = 16;
constexpr std::size_t ramp_width = 27;
constexpr const char* ibis_version = "5.1";

// fields padded to their widths, the last one bare; a field wider than its width gets one space
std::string fields(std::initializer_list<std::string> values, std::initializer_list<std::size_t> widths)
{
    std::string line;
    auto width = widths.begin();
    std::size_t index = 0;
    for (const std::string& value : values) {
        line += value;
        if (++index == values.size())
            break;
        std::size_t pad = width != widths.end() ? *width : column_width;
        if (width != widths.end())
            ++width;
        line += std::string(value.size() < pad ? pad - value.size() : 1, ' ');
    }
    return line;
}

// a keyword and its text, aligned when the line has room
std::string keyword_line(const std::string& keyword, const std::string& text)
{
    if (keyword.size() < keyword_width && keyword_width + text.size() <= max_line)
        return fields({keyword, text}, {keyword_width});
    return keyword + " " + text;
}

std::string typ_row(const std::string& name, const std::string& typ, std::size_t typ_width = column_width)
{
    return fields({name, typ, "NA", "NA"}, {keyword_width, typ_width, column_width});
}

// every value was checked by check_writable, so ibis_number does not throw here
class Writer {
public:
    void line(const std::string& text)
    {
        if (text.size() > max_line)
            throw Error("the written line \"" + text + "\" has " + std::to_string(text.size()) +
                        " characters; IBIS allows " + std::to_string(max_line));
        out_ << text << '\n';
    }

    void iv_table(const std::string& keyword, const std::string& voltage, const std::vector<IvRow>& rows)
    {
        line("|");
        line(keyword);
        line(fields({"| " + voltage, "I(typ)", "I(min)", "I(max)"}, {keyword_width, column_width, column_width}));
        for (const IvRow& row : rows)
            line(typ_row(ibis_number(row.voltage), ibis_number(row.current)));
    }

    void waveform(const std::string& keyword, const Waveform& wave)
    {
        line("|");
        line(keyword);
        line("R_fixture = " + ibis_number(wave.r_fixture));
        line("V_fixture = " + ibis_number(wave.v_fixture));
        line(fields({"| time", "V(typ)", "V(min)", "V(max)"}, {keyword_width, column_width, column_width}));
        for (const VtRow& row : wave.rows)
            line(typ_row(ibis_number(row.time), ibis_number(row.voltage)));
    }

    std::string text() const { return out_.str(); }

private:
    std::ostringstream out_;
};

}

std::string write_ibis(const File& file)
{
    check_writable(file);
    const Model& model = file.model;
    Writer w;

    w.line(keyword_line("[IBIS Ver]", ibis_version));
    w.line("| the IBIS model of one I/O pad, written by delaydroop; \"|\" starts a comment");
    w.line(keyword_line("[File Name]", file.file_name));
    w.line(keyword_line("[File Rev]", file.file_rev));
    if (!file.date.empty())
        w.line(keyword_line("[Date]", file.date));
    if (!file.source.empty())
        w.line(keyword_line("[Source]", file.source));
    if (!file.notes.empty()) {
        w.line("[Notes]");
        for (const std::string& note : file.notes)
            w.line(note);
    }

    w.line("|");
    w.line(keyword_line("[Component]", file.component));
    w.line(keyword_line("[Manufacturer]", file.manufacturer));
    w.line("[Package]");
    w.line(fields({"| variable", "typ", "min", "max"}, {keyword_width, column_width, column_width}));
    for (const char* name : {"R_pkg", "L_pkg", "C_pkg"})
        w.line(typ_row(name, ibis_number(0)));
    w.line("|");
    const std::size_t pin_width = max_pin + 2;
    w.line(fields({"[Pin]", "signal_name", "model_name"}, {pin_width, keyword_width}));
    w.line(fields({file.pin, file.signal, model.name}, {pin_width, keyword_width}));
    w.line(fields({power_pin, power_pin, "POWER"}, {pin_width, keyword_width}));
    w.line(fields({ground_pin, ground_pin, "GND"}, {pin_width, keyword_width}));

    w.line("|");
    w.line(keyword_line("[Model]", model.name));
    w.line(fields({"Model_type", model.model_type}, {keyword_width}));
    if (model.vinl)
        w.line("Vinl = " + ibis_number(*model.vinl));
    if (model.vinh)
        w.line("Vinh = " + ibis_number(*model.vinh));
    w.line(fields({"| variable", "typ", "min", "max"}, {keyword_width, column_width, column_width}));
    w.line(typ_row("C_comp", ibis_number(model.c_comp)));
    w.line("|");
    w.line(typ_row("[Voltage Range]", ibis_number(model.voltage_range)));
    if (model.temperature_range)
        w.line(typ_row("[Temperature Range]", ibis_number(*model.temperature_range)));

    w.iv_table("[Pulldown]", "voltage", model.pulldown);
    w.iv_table("[Pullup]", "POWER - pad", model.pullup);
    w.iv_table("[GND Clamp]", "voltage", model.gnd_clamp);
    w.iv_table("[POWER Clamp]", "POWER - pad", model.power_clamp);

    const Ramp& ramp = model.ramp;
    w.line("|");
    w.line("[Ramp]");
    w.line(fields({"| variable", "typ", "min", "max"}, {keyword_width, ramp_width, column_width}));
    w.line(typ_row("dV/dt_r", ibis_number(ramp.dv_rise) + "/" + ibis_number(ramp.dt_rise), ramp_width));
    w.line(typ_row("dV/dt_f", ibis_number(ramp.dv_fall) + "/" + ibis_number(ramp.dt_fall), ramp_width));
    w.line("R_load = " + ibis_number(ramp.r_load));

    for (std::size_t i = 0; i < model.rising.size(); ++i)
        w.waveform("[Rising Waveform]", model.rising[i]);
    for (std::size_t i = 0; i < model.falling.size(); ++i)
        w.waveform("[Falling Waveform]", model.falling[i]);

    w.line("|");
    w.line("[End]");
    return w.text();
}

void write_ibis_file(const File& file, const std::string& path)
{
    const std::string name = std::filesystem::path(path).filename().string();
    if (file.file_name != name)
        throw Error("[File Name] " + file.file_name + " is not the name of the file written, " + path +
                    "; IBIS requires the actual name of the file");
    write_file(path, write_ibis(file));
}

}
