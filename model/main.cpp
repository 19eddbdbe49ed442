// ramtine_model: sweep from reset, the loop alone on a step, and the sweep's summary
#include <cstdlib>
#include <cstring>
#include <fstream>
#include <iomanip>
#include <iostream>
#include <map>
#include <string>

#include "runs.h"

namespace {

const char *usage =
    "usage: ramtine_model sweep TABLES [--csv FILE]\n"
    "       ramtine_model step TABLES --freq GHZ --band B --vctrl V --cycles N --out FILE\n"
    "       ramtine_model summary CSV\n";

struct UsageError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

std::map<std::string, std::string> options(int argc, char **argv, int first)
{
    std::map<std::string, std::string> found;
    for (int i = first; i < argc; i += 2) {
        if (std::strncmp(argv[i], "--", 2) != 0 || i + 1 >= argc)
            throw UsageError(std::string("bad option ") + argv[i]);
        found[argv[i] + 2] = argv[i + 1];
    }
    return found;
}

double option_number(const std::map<std::string, std::string> &found, const std::string &name)
{
    auto item = found.find(name);
    if (item == found.end())
        throw UsageError("missing --" + name);
    char *end = nullptr;
    double value = std::strtod(item->second.c_str(), &end);
    if (item->second.empty() || *end != '\0' || !std::isfinite(value))
        throw UsageError("--" + name + " is not a number");
    return value;
}

int sweep(const std::string &folder, const std::string &csv)
{
    Blocks blocks(read_tables(folder));
    // 10 MHz steps: a band's slow end, where the bandwidth is lowest, lies between coarser points
    std::vector<double> frequencies;
    for (int step = 0; step <= 80; ++step)
        frequencies.push_back((320 + step) / 100.0);
    std::vector<StartState> states = start_states(blocks.params());

    std::vector<Record> records;
    for (double freq : frequencies)
        for (const StartState &state : states)
            records.push_back(lock_record(blocks, freq, state));
    for (double freq : frequencies) {
        records.push_back(bandwidth_record(blocks, freq, states[0]));
        records.push_back(drift_record(blocks, freq, states[0], +1));
        records.push_back(drift_record(blocks, freq, states[0], -1));
    }
    write_csv(csv, records);
    std::cerr << "per-run table: " << csv << "\n";
    return print_summary(records, std::cout, std::cerr) ? 0 : 1;
}

// The loop alone: detector armed from the first P0 falling edge, pump on, band and
// regulator held, one row for each P8 edge. VCTRL must stay inside the band's measured
// levels, since the line is only known there.
int step(const std::string &folder, const std::map<std::string, std::string> &found)
{
    double freq = option_number(found, "freq");
    double band = option_number(found, "band");
    double vctrl = option_number(found, "vctrl");
    double cycles = option_number(found, "cycles");
    if (!found.count("out"))
        throw UsageError("missing --out");
    if (freq <= 0 || band < 0 || band > 7 || band != static_cast<int>(band) || cycles < 1)
        throw UsageError("--freq must be positive, --band 0 to 7, --cycles at least 1");

    Tables tables = read_step_tables(folder);
    auto [low, high] = step_span(tables, freq, static_cast<int>(band));
    auto inside = [&](double level) {
        if (!(level >= low && level <= high))
            throw std::runtime_error("VCTRL at " + std::to_string(level) + " V, outside the measured " +
                                     std::to_string(low) + " to " + std::to_string(high) + " V of band " +
                                     std::to_string(static_cast<int>(band)));
    };
    inside(vctrl);

    Blocks blocks(tables);
    Source source(1000 / freq, 0);
    Chip chip(blocks, nullptr, source, 0, 0, vctrl, Offsets{});
    ControlPins pins;
    pins.regen = true;
    pins.pd_en = true;
    pins.band = static_cast<int>(band);
    chip.hold(pins);

    std::ofstream out(found.at("out"));
    if (!out)
        throw std::runtime_error(found.at("out") + ": cannot write");
    out << "# time_ns error_ps vctrl_v\n" << std::setprecision(9);
    int rows = 0;
    chip.on_p8 = [&](Chip &c, const P8Event &event) {
        if (!event.armed || rows >= cycles)
            return;
        inside(c.vctrl_v());
        out << event.t_ps / 1000 << " " << event.skew_ps << " " << c.vctrl_v() << "\n";
        ++rows;
    };
    double limit = (cycles + 8) * 4 * 1000 / freq;
    while (rows < cycles && chip.t_ps() < limit)
        chip.run_until(chip.t_ps() + 1000 / freq);
    out.close();
    if (rows < cycles)
        throw std::runtime_error("the line passed only " + std::to_string(rows) + " edges");
    if (!out)
        throw std::runtime_error(found.at("out") + ": write failed");
    return 0;
}

}  // namespace

int main(int argc, char **argv)
{
    try {
        if (argc < 3)
            throw UsageError("missing command");
        std::string command = argv[1];
        if (command == "sweep") {
            auto found = options(argc, argv, 3);
            return sweep(argv[2], found.count("csv") ? found["csv"] : "model_sweep.csv");
        }
        if (command == "step")
            return step(argv[2], options(argc, argv, 3));
        if (command == "summary") {
            if (argc != 3)
                throw UsageError("summary takes one file");
            return print_summary(read_csv(argv[2]), std::cout, std::cerr) ? 0 : 1;
        }
        throw UsageError("unknown command " + command);
    } catch (const UsageError &error) {
        std::cerr << "ramtine_model: " << error.what() << "\n" << usage;
        return 2;
    } catch (const std::exception &error) {
        std::cerr << "ramtine_model: " << error.what() << "\n";
        return 1;
    }
}
