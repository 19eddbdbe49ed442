// Runs of the model from reset: lock, bandwidth and supply drift, and their summary
#pragma once

#include <deque>
#include <functional>
#include <iosfwd>
#include <string>
#include <vector>

#include "chip.h"
#include "controller.h"

constexpr double release_ps = 10e3;
constexpr double lock_run_ps = 2500e3;

struct StartState {
    int index;
    double vctrl_v;
    double input_phase;
    int divider_phase;
    std::string sampler_set;
    Offsets offsets;
};

std::vector<StartState> start_states(const Params &params);

// One chip from reset with its controller, watching the lock flag against the line delay
class Run {
public:
    Run(const Blocks &blocks, double freq_ghz, const StartState &state);
    Run(const Blocks &blocks, Source source, const StartState &state);

    VerilatedController logic;
    Chip chip;

    double lock_rise_ps = never;
    int lock_rises = 0;
    bool wrong_lock = false;
    std::deque<P8Event> recent;

    std::function<void(Run &)> on_ckdiv;
    std::function<void(Run &, const P8Event &)> on_p8;

    double average_delay_ps() const;
    bool delay_correct() const;
    bool locked() const { return chip.pins().lock; }
    double lock_ns() const { return (lock_rise_ps - release_ps) / 1000; }
    bool run_to_lock(double limit_ps, double hold_ps);

private:
    void attach();
};

struct Record {
    std::string kind;
    double freq_ghz = 0;
    int state = 0;
    double vctrl0_v = 0;
    double input_phase = 0;
    int divider_phase = 0;
    std::string sampler_set = "nominal";
    double vhi_offset_mv = 0;
    double vlo_offset_mv = 0;
    int band = 0;
    double lock_ns = 0;
    double delay_ps = 0;
    int wrong = 0;
    int cal_fail = 0;
    double bw_mhz = 0;
    double drift_mv = 0;
};

Record lock_record(const Blocks &blocks, double freq_ghz, const StartState &state);
Record bandwidth_record(const Blocks &blocks, double freq_ghz, const StartState &state);
Record drift_record(const Blocks &blocks, double freq_ghz, const StartState &state, int direction);

double decay_per_cycle(const std::vector<double> &deviation);
double bandwidth_mhz(double decay, double freq_ghz);

void write_csv(const std::string &path, const std::vector<Record> &records);
std::vector<Record> read_csv(const std::string &path);
bool print_summary(const std::vector<Record> &records, std::ostream &out, std::ostream &err);
