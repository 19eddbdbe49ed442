#include "blocks.h"

#include <algorithm>
#include <cmath>
#include <iterator>

namespace {

// Bracket x in a sorted map key set: the pair of neighbours and the weight of the upper one,
// clamped at both ends.
template <typename Map>
void bracket(const Map &map, double x, typename Map::const_iterator &low, typename Map::const_iterator &high,
             double &weight)
{
    high = map.lower_bound(x);
    if (high == map.begin()) {
        low = high;
        weight = 0;
        return;
    }
    if (high == map.end()) {
        low = high = std::prev(map.end());
        weight = 0;
        return;
    }
    low = std::prev(high);
    weight = (x - low->first) / (high->first - low->first);
}

double ratio_scale(double vdd_v, double nominal_v)
{
    return vdd_v / nominal_v;
}

}  // namespace

Blocks::Blocks(const Tables &tables) : tables_(tables) {}

// Line delay of one band at one frequency. The line is stopped where the nearest measured
// level is stopped; elsewhere the delay is interpolated between live levels and held flat
// outside them, since the table cannot say how the line behaves beyond its range.
LineDelay Blocks::band_delay(const std::vector<LinePoint> &points, double vctrl_v) const
{
    const LinePoint *nearest = &points.front();
    for (const LinePoint &point : points)
        if (std::abs(point.vctrl_v - vctrl_v) < std::abs(nearest->vctrl_v - vctrl_v))
            nearest = &point;
    if (nearest->stopped)
        return {true, 0};

    const LinePoint *below = nullptr;
    const LinePoint *above = nullptr;
    for (const LinePoint &point : points) {
        if (point.stopped)
            continue;
        if (point.vctrl_v <= vctrl_v)
            below = &point;
        else if (!above)
            above = &point;
    }
    if (!below)
        return {false, above->delay_ps};
    if (!above)
        return {false, below->delay_ps};
    double weight = (vctrl_v - below->vctrl_v) / (above->vctrl_v - below->vctrl_v);
    return {false, below->delay_ps + weight * (above->delay_ps - below->delay_ps)};
}

// Table delay at the input frequency, with VREG at its value in lock
LineDelay Blocks::table_delay(double vctrl_v, int band, double freq_ghz) const
{
    std::map<double, std::map<int, std::vector<LinePoint>>>::const_iterator low, high;
    double weight;
    bracket(tables_.line, freq_ghz, low, high, weight);
    LineDelay lower = band_delay(low->second.at(band), vctrl_v);
    LineDelay upper = band_delay(high->second.at(band), vctrl_v);
    if (lower.stopped || upper.stopped)
        return {true, 0};
    return {false, lower.delay_ps + weight * (upper.delay_ps - lower.delay_ps)};
}

// T_L(VCTRL, band, VREG): table delay scaled by the regulated supply
LineDelay Blocks::line_delay(double vctrl_v, int band, double vreg_v, double freq_ghz) const
{
    LineDelay delay = table_delay(vctrl_v, band, freq_ghz);
    if (delay.stopped)
        return delay;
    double supply = 1 + tables_.params.delay_per_vdd * (vreg_v / tables_.params.vreg_v - 1);
    return {false, delay.delay_ps * supply};
}

double Blocks::skew_charge(const std::vector<SkewPoint> &points, double skew_ps) const
{
    if (skew_ps <= points.front().skew_ps)
        return points.front().charge_fc;
    if (skew_ps >= points.back().skew_ps)
        return points.back().charge_fc;
    auto high = std::lower_bound(points.begin(), points.end(), skew_ps,
                                 [](const SkewPoint &p, double s) { return p.skew_ps < s; });
    auto low = std::prev(high);
    double weight = (skew_ps - low->skew_ps) / (high->skew_ps - low->skew_ps);
    return low->charge_fc + weight * (high->charge_fc - low->charge_fc);
}

double Blocks::level_charge(const std::map<double, std::vector<SkewPoint>> &levels, double skew_ps,
                            double vctrl_v) const
{
    std::map<double, std::vector<SkewPoint>>::const_iterator low, high;
    double weight;
    bracket(levels, vctrl_v, low, high, weight);
    double lower = skew_charge(low->second, skew_ps);
    double upper = skew_charge(high->second, skew_ps);
    return lower + weight * (upper - lower);
}

// Q(skew, VCTRL, f): net charge into VCTRL for one P8 edge, skew = P8 - P0 - T
double Blocks::detector_charge_fc(double skew_ps, double vctrl_v, double freq_ghz) const
{
    std::map<double, std::map<double, std::vector<SkewPoint>>>::const_iterator low, high;
    double weight;
    bracket(tables_.detector, freq_ghz, low, high, weight);
    double lower = level_charge(low->second, skew_ps, vctrl_v);
    double upper = level_charge(high->second, skew_ps, vctrl_v);
    return lower + weight * (upper - lower);
}

// Pump current (fC/ps = mA) from the detector's slope between -T/4 and +T/4. It sets the
// charge while one output is held on, as with a stopped line or a missing reference edge.
double Blocks::pump_current_ma(double vctrl_v, double freq_ghz) const
{
    double quarter = 250.0 / freq_ghz;
    double up = detector_charge_fc(quarter, vctrl_v, freq_ghz);
    double down = detector_charge_fc(-quarter, vctrl_v, freq_ghz);
    return (up - down) / (2 * quarter);
}

double Blocks::preset_level_v(bool fastsel, double vdd_v) const
{
    const Params &p = tables_.params;
    return (fastsel ? p.search_v : p.mid_v) * ratio_scale(vdd_v, p.vdd_v);
}

// dV/dt = (V_preset - V) / tau_preset
double Blocks::preset_relax_v(double vctrl_v, double target_v, double dt_ps) const
{
    double tau_ps = tables_.params.preset_tau_ns * 1000;
    return target_v + (vctrl_v - target_v) * std::exp(-dt_ps / tau_ps);
}

// First order with the time constant that reaches 1% in regulator_start_ns
double Blocks::regulator_relax_v(double vreg_v, double target_v, double dt_ps) const
{
    double tau_ps = tables_.params.regulator_start_ns * 1000 / std::log(100.0);
    return target_v + (vreg_v - target_v) * std::exp(-dt_ps / tau_ps);
}

double Blocks::regulator_target_v(bool regen, double vdd_v) const
{
    const Params &p = tables_.params;
    return regen ? p.vreg_v * ratio_scale(vdd_v, p.vdd_v) : 0.0;
}

// The line passes edges only once VREG is within 1% of its final value
bool Blocks::regulator_up(bool regen, double vreg_v, double vdd_v) const
{
    return regen && vreg_v >= 0.99 * regulator_target_v(true, vdd_v);
}

double Blocks::clkloss_delay_ps() const
{
    return tables_.params.clkloss_ns * 1000;
}

// Comparator levels are fractions of VDD in the pump, so they follow a drifting supply
double Blocks::vhi_level_v(double vdd_v) const
{
    return tables_.params.vhi_v * ratio_scale(vdd_v, tables_.params.vdd_v);
}

double Blocks::vlo_level_v(double vdd_v) const
{
    return tables_.params.vlo_v * ratio_scale(vdd_v, tables_.params.vdd_v);
}
