#include "runs.h"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <iomanip>
#include <map>
#include <numeric>
#include <ostream>
#include <sstream>
#include <stdexcept>

// start states

// Sixteen starts: VCTRL from rail to rail, the input's phase against reset release and the
// divider's phase spread over their ranges. The last eight put every sampler at 3 sigma and
// shift both comparator trips by 3 sigma of their common offset (the dummy buffer's, when
// they read the dummy node), up in the late sets and down in the early ones. On top of that
// each comparator's own 3 sigma narrows the window in six of them and widens it in the
// other two.
std::vector<StartState> start_states(const Params &params)
{
    double sampler = 3 * params.sampler_sigma_ps;
    double comparator = 3 * params.comparator_sigma_mv;
    double buffer = 3 * params.buffer_sigma_mv;
    std::vector<StartState> states;
    for (int k = 0; k < 16; ++k) {
        StartState state{k, params.vdd_v * k / 15, ((k * 5) % 16) / 16.0, (k * 3) % 8, "nominal", {}};
        if (k >= 8) {
            int set = k - 8;
            for (int tap = 0; tap < 8; ++tap) {
                double sign = 1;
                if (set == 1 || set == 3)
                    sign = -1;
                else if (set == 4)
                    sign = tap % 2 == 0 ? 1 : -1;
                else if (set == 5)
                    sign = tap % 2 == 0 ? -1 : 1;
                else if (set == 6)
                    sign = tap < 4 ? 1 : -1;
                else if (set == 7)
                    sign = tap < 4 ? -1 : 1;
                state.offsets.sampler_ps[tap] = sign * sampler;
            }
            const char *names[] = {"late", "early", "late", "early", "odd_late", "odd_early", "first_late",
                                   "first_early"};
            state.sampler_set = names[set];
            double shift = set % 2 == 0 ? buffer : -buffer;
            double own = set == 2 || set == 3 ? comparator : -comparator;
            state.offsets.vhi_mv = shift + own;
            state.offsets.vlo_mv = shift - own;
        }
        states.push_back(state);
    }
    return states;
}

// run with lock watch

Run::Run(const Blocks &blocks, double freq_ghz, const StartState &state)
    : Run(blocks, Source(1000 / freq_ghz, state.input_phase * 1000 / freq_ghz), state)
{
}

Run::Run(const Blocks &blocks, Source source, const StartState &state)
    : chip(blocks, &logic, std::move(source), state.divider_phase, release_ps, state.vctrl_v, state.offsets)
{
    attach();
}

void Run::attach()
{
    chip.on_p8 = [this](Chip &, const P8Event &event) {
        recent.push_back(event);
        if (recent.size() > 8)
            recent.pop_front();
        if (on_p8)
            on_p8(*this, event);
    };
    chip.on_ckdiv_rising = [this](Chip &) {
        bool lock = chip.pins().lock;
        if (lock && lock_rise_ps == never) {
            lock_rise_ps = chip.t_ps();
            ++lock_rises;
        }
        if (!lock)
            lock_rise_ps = never;
        if (lock && !delay_correct())
            wrong_lock = true;
        if (on_ckdiv)
            on_ckdiv(*this);
    };
}

double Run::average_delay_ps() const
{
    if (recent.empty())
        return never;
    double sum = 0;
    for (const P8Event &event : recent)
        sum += event.delay_ps;
    return sum / recent.size();
}

// Correct cycle: the line within a quarter period of one period, which also rules out 2T
bool Run::delay_correct() const
{
    return std::abs(average_delay_ps() - chip.period_ps()) <= chip.period_ps() / 4;
}

bool Run::run_to_lock(double limit_ps, double hold_ps)
{
    double step = 4 * chip.period_ps();
    while (chip.t_ps() < limit_ps) {
        chip.run_until(chip.t_ps() + step);
        if (locked() && lock_rise_ps != never && chip.t_ps() - lock_rise_ps >= hold_ps)
            return true;
    }
    return false;
}

// records

namespace {

Record base_record(const std::string &kind, double freq_ghz, const StartState &state)
{
    Record record;
    record.kind = kind;
    record.freq_ghz = freq_ghz;
    record.state = state.index;
    record.vctrl0_v = state.vctrl_v;
    record.input_phase = state.input_phase;
    record.divider_phase = state.divider_phase;
    record.sampler_set = state.sampler_set;
    record.vhi_offset_mv = state.offsets.vhi_mv;
    record.vlo_offset_mv = state.offsets.vlo_mv;
    return record;
}

}  // namespace

Record lock_record(const Blocks &blocks, double freq_ghz, const StartState &state)
{
    Record record = base_record("lock", freq_ghz, state);
    Run run(blocks, freq_ghz, state);
    run.chip.run_until(release_ps + lock_run_ps);

    bool locked = run.locked();
    record.band = run.chip.pins().band;
    record.lock_ns = locked ? run.lock_ns() : lock_run_ps / 1000;
    record.delay_ps = run.average_delay_ps();
    record.wrong = !locked || run.wrong_lock || !run.delay_correct();
    record.cal_fail = run.chip.pins().cal_fail;
    return record;
}

// a = 1 - sum(x[n+1] x[n]) / sum(x[n]^2), the least-squares decay of x[n+1] = (1 - a) x[n]
double decay_per_cycle(const std::vector<double> &deviation)
{
    if (deviation.size() < 3)
        throw std::runtime_error("decay fit needs at least three cycles");
    double cross = 0;
    double square = 0;
    for (size_t n = 0; n + 1 < deviation.size(); ++n) {
        cross += deviation[n + 1] * deviation[n];
        square += deviation[n] * deviation[n];
    }
    if (square == 0)
        throw std::runtime_error("decay fit on a zero deviation");
    return 1 - cross / square;
}

double bandwidth_mhz(double decay, double freq_ghz)
{
    if (!(decay > 0 && decay < 1))
        throw std::runtime_error("per-cycle decay outside 0 to 1");
    return -std::log(1 - decay) * freq_ghz * 1000 / (2 * M_PI);
}

// Phase step after lock: VCTRL is moved so that P8 comes 5 ps late, and the error's decay
// toward its settled value is fitted from the first edge launched after the step.
Record bandwidth_record(const Blocks &blocks, double freq_ghz, const StartState &state)
{
    const double step_ps = 5;
    Record record = base_record("bandwidth", freq_ghz, state);
    record.bw_mhz = NAN;
    Run run(blocks, freq_ghz, state);

    std::vector<P8Event> events;
    run.on_p8 = [&](Run &, const P8Event &event) { events.push_back(event); };
    if (!run.run_to_lock(release_ps + lock_run_ps, 100e3))
        return record;
    record.band = run.chip.pins().band;
    record.lock_ns = run.lock_ns();

    double settled = 0;
    size_t count = std::min<size_t>(32, events.size());
    for (size_t i = events.size() - count; i < events.size(); ++i)
        settled += events[i].skew_ps;
    settled /= count;

    Chip &chip = run.chip;
    double vctrl = chip.vctrl_v();
    double vreg = blocks.regulator_target_v(true, chip.vdd_v());
    LineDelay lower = blocks.line_delay(vctrl - 0.002, chip.pins().band, vreg, chip.freq_ghz());
    LineDelay upper = blocks.line_delay(vctrl + 0.002, chip.pins().band, vreg, chip.freq_ghz());
    double slope = (upper.delay_ps - lower.delay_ps) / 0.004;
    if (lower.stopped || upper.stopped || slope == 0)
        return record;

    double t_step = chip.t_ps();
    chip.force_vctrl(vctrl + step_ps / slope);
    events.clear();
    chip.run_until(t_step + 200 * chip.period_ps());

    std::vector<double> deviation;
    for (const P8Event &event : events) {
        if (event.t_ps - event.delay_ps < t_step)
            continue;
        double x = event.skew_ps - settled;
        if (!deviation.empty() && std::abs(x) < 0.05 * std::abs(deviation.front()))
            break;
        deviation.push_back(x);
    }
    try {
        record.bw_mhz = bandwidth_mhz(decay_per_cycle(deviation), freq_ghz);
    } catch (const std::runtime_error &) {
        record.bw_mhz = NAN;
    }
    record.delay_ps = run.average_delay_ps();
    return record;
}

// Supply drift after lock at 0.1 mV/ns, until a window comparator trips or 150 mV
Record drift_record(const Blocks &blocks, double freq_ghz, const StartState &state, int direction)
{
    const double rate_v_per_ps = 1e-7;
    const double limit_v = 0.150;
    Record record = base_record(direction > 0 ? "drift_up" : "drift_down", freq_ghz, state);
    record.drift_mv = NAN;
    Run run(blocks, freq_ghz, state);
    if (!run.run_to_lock(release_ps + lock_run_ps, 100e3))
        return record;
    record.band = run.chip.pins().band;
    record.lock_ns = run.lock_ns();

    double vdd0 = run.chip.vdd_v();
    bool tripped = false;
    run.on_ckdiv = [&](Run &r) {
        if (r.chip.inputs().vhi || r.chip.inputs().vlo)
            tripped = true;
    };
    run.chip.drift_vdd(direction * rate_v_per_ps);
    double end = run.chip.t_ps() + limit_v / rate_v_per_ps;
    while (!tripped && run.chip.t_ps() < end)
        run.chip.run_until(run.chip.t_ps() + 4 * run.chip.period_ps());
    record.drift_mv = std::min(limit_v, std::abs(run.chip.vdd_v() - vdd0)) * 1000;
    record.delay_ps = run.average_delay_ps();
    return record;
}

// per-run table

namespace {

const char *csv_header =
    "kind,freq_ghz,state,vctrl0_v,input_phase,divider_phase,sampler_set,vhi_offset_mv,vlo_offset_mv,band,"
    "lock_ns,delay_ps,wrong,cal_fail,bw_mhz,drift_mv";

// nan stands only for a bandwidth or drift that could not be measured
double csv_number(const std::string &word, const std::string &where, bool unmeasured = false)
{
    if (unmeasured && word == "nan")
        return NAN;
    errno = 0;
    char *end = nullptr;
    double value = std::strtod(word.c_str(), &end);
    if (word.empty() || *end != '\0' || errno == ERANGE || !std::isfinite(value))
        throw std::runtime_error(where + "not a finite number: '" + word + "'");
    return value;
}

}  // namespace

void write_csv(const std::string &path, const std::vector<Record> &records)
{
    std::ofstream out(path);
    if (!out)
        throw std::runtime_error(path + ": cannot write");
    out << csv_header << "\n" << std::setprecision(6);
    for (const Record &r : records)
        out << r.kind << "," << r.freq_ghz << "," << r.state << "," << r.vctrl0_v << "," << r.input_phase << ","
            << r.divider_phase << "," << r.sampler_set << "," << r.vhi_offset_mv << "," << r.vlo_offset_mv << ","
            << r.band << "," << r.lock_ns << "," << r.delay_ps << "," << r.wrong << "," << r.cal_fail << ","
            << r.bw_mhz << "," << r.drift_mv << "\n";
    if (!out)
        throw std::runtime_error(path + ": write failed");
}

std::vector<Record> read_csv(const std::string &path)
{
    std::ifstream in(path);
    if (!in)
        throw std::runtime_error(path + ": cannot open");
    std::string text;
    if (!std::getline(in, text) || text != csv_header)
        throw std::runtime_error(path + ": header is not the model's per-run table");
    std::vector<Record> records;
    int line = 1;
    while (std::getline(in, text)) {
        ++line;
        if (text.empty())
            continue;
        std::vector<std::string> fields;
        std::stringstream stream(text);
        std::string field;
        while (std::getline(stream, field, ','))
            fields.push_back(field);
        std::string where = path + ":" + std::to_string(line) + ": ";
        if (fields.size() != 16)
            throw std::runtime_error(where + "expected 16 fields");
        Record r;
        r.kind = fields[0];
        if (r.kind != "lock" && r.kind != "bandwidth" && r.kind != "drift_up" && r.kind != "drift_down")
            throw std::runtime_error(where + "unknown kind '" + r.kind + "'");
        r.freq_ghz = csv_number(fields[1], where);
        r.state = static_cast<int>(csv_number(fields[2], where));
        r.vctrl0_v = csv_number(fields[3], where);
        r.input_phase = csv_number(fields[4], where);
        r.divider_phase = static_cast<int>(csv_number(fields[5], where));
        r.sampler_set = fields[6];
        r.vhi_offset_mv = csv_number(fields[7], where);
        r.vlo_offset_mv = csv_number(fields[8], where);
        r.band = static_cast<int>(csv_number(fields[9], where));
        r.lock_ns = csv_number(fields[10], where);
        r.delay_ps = csv_number(fields[11], where);
        r.wrong = static_cast<int>(csv_number(fields[12], where));
        r.cal_fail = static_cast<int>(csv_number(fields[13], where));
        r.bw_mhz = csv_number(fields[14], where, true);
        r.drift_mv = csv_number(fields[15], where, true);
        records.push_back(r);
    }
    return records;
}

// Worst lock time, count of wrong-cycle runs, bandwidth per frequency and the smallest drift
// margin. Returns false when a figure could not be measured.
bool print_summary(const std::vector<Record> &records, std::ostream &out, std::ostream &err)
{
    bool complete = true;
    double worst_lock = -never;
    int wrong = 0;
    int lock_runs = 0;
    std::map<double, double> bandwidth;
    double drift = never;
    int drift_runs = 0;

    for (const Record &r : records) {
        if (r.kind == "lock") {
            ++lock_runs;
            worst_lock = std::max(worst_lock, r.lock_ns);
            wrong += r.wrong != 0;
        } else if (r.kind == "bandwidth") {
            if (!std::isfinite(r.bw_mhz)) {
                err << "bandwidth at " << r.freq_ghz << " GHz could not be measured\n";
                complete = false;
            } else
                bandwidth[r.freq_ghz] = r.bw_mhz;
        } else {
            ++drift_runs;
            if (!std::isfinite(r.drift_mv)) {
                err << r.kind << " at " << r.freq_ghz << " GHz could not be measured\n";
                complete = false;
            } else
                drift = std::min(drift, r.drift_mv);
        }
    }

    out << std::fixed << std::setprecision(2);
    if (lock_runs > 0) {
        out << "lock_ns = " << worst_lock << "\n";
        out << "wrong_cycle_locks = " << wrong << "\n";
    } else {
        err << "no lock runs\n";
        complete = false;
    }
    if (bandwidth.empty()) {
        err << "no bandwidth runs\n";
        complete = false;
    }
    for (const auto &[freq, value] : bandwidth)
        out << "bw_mhz = " << value << "\n";
    if (drift_runs > 0 && std::isfinite(drift))
        out << "drift_margin_mv = " << drift << "\n";
    else {
        err << "no drift margin\n";
        complete = false;
    }
    return complete;
}
