// Block equations of the transistor core, from the corner's tables
#pragma once

#include "tables.h"

struct LineDelay {
    bool stopped;
    double delay_ps;
};

class Blocks {
public:
    explicit Blocks(const Tables &tables);

    const Params &params() const { return tables_.params; }

    LineDelay line_delay(double vctrl_v, int band, double vreg_v, double freq_ghz) const;
    LineDelay table_delay(double vctrl_v, int band, double freq_ghz) const;
    double detector_charge_fc(double skew_ps, double vctrl_v, double freq_ghz) const;
    double pump_current_ma(double vctrl_v, double freq_ghz) const;
    double preset_level_v(bool fastsel, double vdd_v) const;
    double preset_relax_v(double vctrl_v, double target_v, double dt_ps) const;
    double regulator_relax_v(double vreg_v, double target_v, double dt_ps) const;
    double regulator_target_v(bool regen, double vdd_v) const;
    bool regulator_up(bool regen, double vreg_v, double vdd_v) const;
    double clkloss_delay_ps() const;
    double vhi_level_v(double vdd_v) const;
    double vlo_level_v(double vdd_v) const;

private:
    LineDelay band_delay(const std::vector<LinePoint> &points, double vctrl_v) const;
    double skew_charge(const std::vector<SkewPoint> &points, double skew_ps) const;
    double level_charge(const std::map<double, std::vector<SkewPoint>> &levels, double skew_ps, double vctrl_v) const;

    Tables tables_;
};
