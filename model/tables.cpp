#include "tables.h"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <set>
#include <sstream>

namespace {

constexpr double unbounded = std::numeric_limits<double>::infinity();

struct Row {
    int line;
    std::vector<std::string> fields;
};

std::vector<Row> read_rows(const std::string &path)
{
    std::ifstream file(path);
    if (!file)
        throw TableError(path + ": cannot open");
    std::vector<Row> rows;
    std::string text;
    int number = 0;
    while (std::getline(file, text)) {
        ++number;
        if (!text.empty() && text.back() == '\r')
            text.pop_back();
        auto start = text.find_first_not_of(" \t");
        if (start == std::string::npos || text[start] == '#')
            continue;
        std::istringstream words(text);
        Row row{number, {}};
        std::string word;
        while (words >> word)
            row.fields.push_back(word);
        rows.push_back(row);
    }
    if (file.bad())
        throw TableError(path + ": read error");
    if (rows.empty())
        throw TableError(path + ": no data rows");
    return rows;
}

std::string where(const std::string &path, const Row &row)
{
    return path + ":" + std::to_string(row.line) + ": ";
}

double number(const std::string &path, const Row &row, size_t index)
{
    const std::string &word = row.fields[index];
    errno = 0;
    char *end = nullptr;
    double value = std::strtod(word.c_str(), &end);
    if (word.empty() || *end != '\0' || errno == ERANGE || !std::isfinite(value))
        throw TableError(where(path, row) + "not a finite number: '" + word + "'");
    return value;
}

void expect_fields(const std::string &path, const Row &row, size_t count)
{
    if (row.fields.size() != count)
        throw TableError(where(path, row) + "expected " + std::to_string(count) + " fields, found " +
                         std::to_string(row.fields.size()));
}

template <typename Point>
void sort_unique(std::vector<Point> &points, std::function<double(const Point &)> key, const std::string &what)
{
    std::sort(points.begin(), points.end(), [&](const Point &a, const Point &b) { return key(a) < key(b); });
    for (size_t i = 1; i < points.size(); ++i)
        if (key(points[i]) == key(points[i - 1]))
            throw TableError(what + ": repeated point at " + std::to_string(key(points[i])));
    if (points.size() < 2)
        throw TableError(what + ": needs at least two points");
}

void read_line(const std::string &path, Tables &tables, bool every_band)
{
    for (const Row &row : read_rows(path)) {
        expect_fields(path, row, 4);
        double freq = number(path, row, 0);
        double band_value = number(path, row, 1);
        int band = static_cast<int>(band_value);
        if (band != band_value || band < 0 || band > 7)
            throw TableError(where(path, row) + "band must be 0 to 7");
        LinePoint point{number(path, row, 2), false, 0.0};
        if (row.fields[3] == "stopped")
            point.stopped = true;
        else {
            point.delay_ps = number(path, row, 3);
            if (point.delay_ps <= 0)
                throw TableError(where(path, row) + "delay must be positive");
        }
        if (freq <= 0)
            throw TableError(where(path, row) + "frequency must be positive");
        tables.line[freq][band].push_back(point);
    }
    for (auto &[freq, bands] : tables.line) {
        for (int band = 0; every_band && band < 8; ++band)
            if (!bands.count(band))
                throw TableError(path + ": band " + std::to_string(band) + " missing at " + std::to_string(freq) + " GHz");
        for (auto &[band, points] : bands) {
            std::string what = path + ": band " + std::to_string(band) + " at " + std::to_string(freq) + " GHz";
            sort_unique<LinePoint>(points, [](const LinePoint &p) { return p.vctrl_v; }, what);
            if (std::none_of(points.begin(), points.end(), [](const LinePoint &p) { return !p.stopped; }))
                throw TableError(what + ": stopped at every level");
        }
    }
}

void read_detector(const std::string &path, Tables &tables)
{
    for (const Row &row : read_rows(path)) {
        expect_fields(path, row, 4);
        double freq = number(path, row, 0);
        if (freq <= 0)
            throw TableError(where(path, row) + "frequency must be positive");
        double vctrl = number(path, row, 1);
        tables.detector[freq][vctrl].push_back({number(path, row, 2), number(path, row, 3)});
    }
    for (auto &[freq, levels] : tables.detector) {
        for (auto &[vctrl, points] : levels) {
            std::string what = path + ": " + std::to_string(freq) + " GHz, " + std::to_string(vctrl) + " V";
            sort_unique<SkewPoint>(points, [](const SkewPoint &p) { return p.skew_ps; }, what);
            double period = 1000.0 / freq;
            if (points.front().skew_ps > -0.49 * period || points.back().skew_ps < 0.49 * period)
                throw TableError(what + ": skews do not cover -T/2 to T/2");
        }
    }
}

void read_params(const std::string &path, Params &params, bool every_key)
{
    const std::map<std::string, double Params::*> keys = {
        {"vdd_v", &Params::vdd_v},
        {"c_lf_ff", &Params::c_lf_ff},
        {"vhi_v", &Params::vhi_v},
        {"vlo_v", &Params::vlo_v},
        {"comparator_sigma_mv", &Params::comparator_sigma_mv},
        {"buffer_sigma_mv", &Params::buffer_sigma_mv},
        {"search_v", &Params::search_v},
        {"mid_v", &Params::mid_v},
        {"preset_tau_ns", &Params::preset_tau_ns},
        {"sampler_offset_ps", &Params::sampler_offset_ps},
        {"sampler_sigma_ps", &Params::sampler_sigma_ps},
        {"clkloss_ns", &Params::clkloss_ns},
        {"regulator_start_ns", &Params::regulator_start_ns},
        {"vreg_v", &Params::vreg_v},
        {"delay_per_vdd", &Params::delay_per_vdd},
    };
    std::set<std::string> seen;
    for (const Row &row : read_rows(path)) {
        expect_fields(path, row, 2);
        auto key = keys.find(row.fields[0]);
        if (key == keys.end())
            throw TableError(where(path, row) + "unknown key '" + row.fields[0] + "'");
        if (!seen.insert(key->first).second)
            throw TableError(where(path, row) + "repeated key '" + key->first + "'");
        params.*(key->second) = number(path, row, 1);
    }
    const std::set<std::string> step_keys = {"vdd_v", "c_lf_ff"};
    for (const auto &[name, member] : keys)
        if (!seen.count(name) && (every_key || step_keys.count(name)))
            throw TableError(path + ": missing key '" + name + "'");
    if (!(params.vdd_v > 0 && params.c_lf_ff > 0))
        throw TableError(path + ": supply and capacitance must be positive");
    if (!every_key)
        return;

    for (double value : {params.preset_tau_ns, params.clkloss_ns, params.regulator_start_ns, params.vreg_v})
        if (value <= 0)
            throw TableError(path + ": times and VREG must be positive");
    if (params.comparator_sigma_mv < 0 || params.buffer_sigma_mv < 0 || params.sampler_sigma_ps < 0)
        throw TableError(path + ": a sigma cannot be negative");
    if (!(0 < params.vlo_v && params.vlo_v < params.mid_v && params.mid_v < params.search_v &&
          params.search_v < params.vhi_v && params.vhi_v < params.vdd_v))
        throw TableError(path + ": levels must rise VLO < mid < search < VHI < VDD");
}

// The table frequencies that serve an asked one: one within 0.1%, else the nearest either
// side of it; none when the table does not reach it
std::vector<double> serving(const std::vector<double> &frequencies, double freq_ghz)
{
    const double tolerance = 1e-3;
    double below = -1;
    double above = -1;
    for (double freq : frequencies) {
        if (std::abs(freq - freq_ghz) <= tolerance * freq_ghz)
            return {freq};
        if (freq < freq_ghz && (below < 0 || freq > below))
            below = freq;
        if (freq > freq_ghz && (above < 0 || freq < above))
            above = freq;
    }
    if (below < 0 || above < 0)
        return {};
    return {below, above};
}

std::string ghz(double freq)
{
    std::ostringstream text;
    text << freq << " GHz";
    return text.str();
}

}  // namespace

Tables read_tables(const std::string &folder)
{
    Tables tables;
    tables.folder = folder;
    read_params(folder + "/params.txt", tables.params, true);
    read_line(folder + "/line.txt", tables, true);
    read_detector(folder + "/detector.txt", tables);
    return tables;
}

Tables read_step_tables(const std::string &folder)
{
    Tables tables;
    tables.folder = folder;
    read_params(folder + "/params.txt", tables.params, false);
    read_line(folder + "/line.txt", tables, false);
    read_detector(folder + "/detector.txt", tables);
    return tables;
}

// The step run needs its band at its frequency in the line table and its frequency in the
// detector table. Returns the VCTRL span that the band's measured levels cover.
std::pair<double, double> step_span(const Tables &tables, double freq_ghz, int band)
{
    std::vector<double> line_frequencies;
    for (const auto &[freq, bands] : tables.line)
        if (bands.count(band))
            line_frequencies.push_back(freq);
    std::vector<double> used = serving(line_frequencies, freq_ghz);
    if (used.empty())
        throw TableError(tables.folder + "/line.txt: no band " + std::to_string(band) + " at or around " +
                         ghz(freq_ghz));
    double low = -unbounded;
    double high = unbounded;
    for (double freq : used) {
        const std::vector<LinePoint> &points = tables.line.at(freq).at(band);
        low = std::max(low, points.front().vctrl_v);
        high = std::min(high, points.back().vctrl_v);
    }

    std::vector<double> detector_frequencies;
    for (const auto &[freq, levels] : tables.detector)
        detector_frequencies.push_back(freq);
    if (serving(detector_frequencies, freq_ghz).empty())
        throw TableError(tables.folder + "/detector.txt: nothing at or around " + ghz(freq_ghz));
    return {low, high};
}
