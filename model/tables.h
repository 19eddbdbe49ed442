// Characterisation tables of one corner, as read by the model
#pragma once

#include <map>
#include <stdexcept>
#include <string>
#include <vector>

struct TableError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct LinePoint {
    double vctrl_v;
    bool stopped;
    double delay_ps;
};

struct SkewPoint {
    double skew_ps;
    double charge_fc;
};

struct Params {
    double vdd_v;
    double c_lf_ff;
    double vhi_v;
    double vlo_v;
    double comparator_sigma_mv;
    double search_v;
    double mid_v;
    double preset_tau_ns;
    double sampler_offset_ps;
    double sampler_sigma_ps;
    double clkloss_ns;
    double regulator_start_ns;
    double vreg_v;
    double delay_per_vdd;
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
