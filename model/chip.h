// Event-driven core around the controller: input clock, line, detector and pump, samplers
#pragma once

#include <array>
#include <deque>
#include <functional>
#include <limits>
#include <vector>

#include "blocks.h"

constexpr double never = std::numeric_limits<double>::infinity();

struct ControlPins {
    bool regen = false;
    bool regfast = false;
    bool preset = false;
    bool fastsel = false;
    bool pd_en = false;
    bool lock = false;
    bool cal_fail = false;
    int band = 0;
    unsigned sele = 0;
    unsigned selo = 0;
    unsigned weight = 0;
};

struct ControlInputs {
    unsigned fld = 0;
    bool vhi = false;
    bool vlo = false;
    bool clkloss = false;
};

class Controller {
public:
    virtual ~Controller() = default;
    virtual void reset(bool asserted) = 0;
    virtual void clock(bool level, const ControlInputs &inputs) = 0;
    virtual void settle(const ControlInputs &inputs) = 0;
    virtual ControlPins pins() const = 0;
};

// Forwarded clock: a square wave whose period, phase and gaps are set before the run
class Source {
public:
    Source(double period_ps, double first_edge_ps);

    void step_period(double at_ps, double period_ps);
    void stop(double from_ps, double until_ps);

    double next_edge_ps();
    bool next_rising();
    void pop();
    double next_rising_after(double t_ps);
    double period_at(double t_ps) const;

private:
    struct Edge {
        double t_ps;
        bool rising;
    };
    void generate();

    std::deque<Edge> upcoming_;
    std::vector<std::pair<double, double>> steps_;
    double period_ps_;
    double last_ps_;
    bool last_rising_ = false;
    bool started_ = false;
    double stop_from_ = never;
    double stop_until_ = never;
};

struct Offsets {
    std::array<double, 8> sampler_ps{};
    double vhi_mv = 0;
    double vlo_mv = 0;
};

struct P8Event {
    double t_ps;
    double delay_ps;
    double skew_ps;
    bool armed;
};

class Chip {
public:
    Chip(const Blocks &blocks, Controller *logic, Source source, int divider_phase, double release_ps,
         double vctrl_v, const Offsets &offsets);

    void run_until(double t_ps);
    void reset_pulse(double assert_ps, double release_ps);

    // fixed controls for the loop alone
    void hold(const ControlPins &pins);

    // probes
    std::function<void(Chip &)> on_ckdiv_rising;
    std::function<void(Chip &, const P8Event &)> on_p8;

    double t_ps() const { return t_; }
    double vctrl_v() const { return vctrl_; }
    void force_vctrl(double vctrl_v) { vctrl_ = vctrl_v; }
    double vdd_v() const { return vdd_; }
    void drift_vdd(double rate_v_per_ps) { vdd_rate_ = rate_v_per_ps; }
    double period_ps() const { return period_; }
    double freq_ghz() const { return 1000.0 / period_; }
    const ControlPins &pins() const { return pins_; }
    const ControlInputs &inputs() const { return inputs_; }
    LineDelay line() const;
    double last_delay_ps() const { return last_delay_; }
    bool armed() const { return armed_; }
    int stalled_cycles() const { return stalled_cycles_; }
    Source &source() { return source_; }

private:
    struct LineEdge {
        double launch_ps;
        double partner_ps;
        bool rising;
        double progress;
    };

    void advance(double t_ps);
    bool continuous() const;
    double line_exit_ps() const;
    void input_edge();
    void p8_exit();
    void sample(int tap);
    void clkloss_rise();
    void ckdiv_edge(bool rising);
    void apply_pins();
    void pump(double charge_fc);
    int tap_level(int tap) const;

    const Blocks &blocks_;
    Controller *logic_;
    Source source_;
    Offsets offsets_;

    double t_ = 0;
    double vctrl_;
    double vdd_;
    double vdd_rate_ = 0;
    double vreg_ = 0;
    double period_;

    std::deque<LineEdge> line_;
    int out_level_ = 0;
    double last_delay_ = 0;
    int stalled_cycles_ = 0;

    bool enq_ = false;
    bool armed_ = false;
    double last_p0_ps_ = -never;

    int divider_count_;
    bool ckdiv_;
    bool fld_enable_ = false;
    std::array<int, 8> held_taps_{};
    std::vector<std::pair<double, int>> samples_;

    bool held_ = false;

    double assert_ps_ = never;
    double release_ps_;
    bool released_ = false;

    ControlPins pins_;
    ControlInputs inputs_;
};
