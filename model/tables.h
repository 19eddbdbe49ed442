// Characterisation tables of one corner, as read by the model
#pragma once

#include <limits>
#include <map>
#include <stdexcept>
#include <string>
#include <utility>
#include <vector>

struct TableError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

constexpr double unread = std::numeric_limits<double>::quiet_NaN();

struct LinePoint {
    double vctrl_v;
    bool stopped;
    double delay_ps;
};

struct SkewPoint {
    double skew_ps;
    double charge_fc;
};

// A key that a reader leaves out stays NaN
struct Params {
    double vdd_v = unread;
    double c_lf_ff = unread;
    double vhi_v = unread;
    double vlo_v = unread;
    double comparator_sigma_mv = unread;
    double buffer_sigma_mv = unread;
    double search_v = unread;
    double mid_v = unread;
    double preset_tau_ns = unread;
    double sampler_offset_ps = unread;
    double sampler_sigma_ps = unread;
    double clkloss_ns = unread;
    double regulator_start_ns = unread;
    double vreg_v = unread;
    double delay_per_vdd = unread;
};

struct Tables {
    std::string folder;
    // frequency (GHz) -> band -> points sorted by VCTRL
    std::map<double, std::map<int, std::vector<LinePoint>>> line;
    // frequency (GHz) -> VCTRL -> points sorted by skew
    std::map<double, std::map<double, std::vector<SkewPoint>>> detector;
    Params params;
};

Tables read_tables(const std::string &folder);

// The step mode's set: vdd_v and c_lf_ff, any bands and frequencies
Tables read_step_tables(const std::string &folder);
std::pair<double, double> step_span(const Tables &tables, double freq_ghz, int band);
