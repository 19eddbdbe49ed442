// logic_bench: self-checking cases of dll_ctrl with its loops closed around the model
#include <cmath>
#include <cstdio>
#include <functional>
#include <iostream>
#include <sstream>
#include <string>
#include <vector>

#include "runs.h"

namespace {

constexpr double ns = 1000;
constexpr double lock_limit_ns = 600;
constexpr double static_error_ps = 5;

// STATUS fields as the controller lays them out
constexpr unsigned status_address = 1;
constexpr unsigned state_preset = 3;
constexpr unsigned state_search = 4;

unsigned status_state(unsigned status) { return (status >> 8) & 0xf; }
bool status_false_lock(unsigned status) { return (status >> 3) & 1; }

struct Outcome {
    bool pass;
    std::string detail;
};

std::string format(const char *pattern, double a = 0, double b = 0, double c = 0, double d = 0)
{
    char text[256];
    std::snprintf(text, sizeof text, pattern, a, b, c, d);
    return text;
}

StartState quiet_start(const Params &params)
{
    return {0, params.mid_v, 0.3, 5, "nominal", {}};
}

// Watches a run: calibration starts, the band sequence and the STATUS register
struct Watch {
    int presets = 0;
    unsigned last_state = 0;
    unsigned status = 0;
    std::vector<int> bands;
    bool false_lock_seen = false;

    void attach(Run &run)
    {
        run.logic.top().reg_addr = status_address;
        run.on_ckdiv = [this](Run &r) { observe(r); };
    }

    void observe(Run &run)
    {
        status = run.logic.top().reg_rdata;
        unsigned state = status_state(status);
        if (state == state_preset && last_state != state_preset)
            ++presets;
        last_state = state;
        false_lock_seen = false_lock_seen || status_false_lock(status);
        int band = run.chip.pins().band;
        if (bands.empty() || bands.back() != band)
            bands.push_back(band);
    }

    std::string band_list() const
    {
        std::string text;
        for (int band : bands)
            text += (text.empty() ? "" : ">") + std::to_string(band);
        return text;
    }
};

// Lock within the limit with the line settled on one period, and lock never shown on a
// wrong cycle. Settled means within the specification's static phase error.
Outcome judge_lock(Run &run, double since_ps, const std::string &extra = "")
{
    bool locked = run.locked() && run.lock_rise_ps != never;
    double lock_ns = (run.lock_rise_ps - since_ps) / ns;
    bool settled = std::abs(run.average_delay_ps() - run.chip.period_ps()) <= static_error_ps;
    bool pass = locked && lock_ns <= lock_limit_ns && settled && !run.wrong_lock;
    std::string detail = locked ? format("lock %.1f ns, band %.0f, delay %.1f ps for T = %.1f ps", lock_ns,
                                         run.chip.pins().band, run.average_delay_ps(), run.chip.period_ps())
                                : format("no lock, cal_fail %.0f", run.chip.pins().cal_fail);
    if (run.wrong_lock)
        detail += ", lock shown on a wrong cycle";
    return {pass, detail + extra};
}

Outcome lock_from_reset(const Blocks &blocks, double freq_ghz)
{
    StartState state = quiet_start(blocks.params());
    state.vctrl_v = 0;
    Run run(blocks, freq_ghz, state);
    run.chip.run_until(release_ps + 800 * ns);
    return judge_lock(run, release_ps);
}

// Outside the range: two retries, then CAL_FAIL with lock low, detector off and VCTRL preset to mid.
// The input sits 5% beyond the slowest or fastest delay of the line in the window.
Outcome out_of_range(const Blocks &blocks, int direction)
{
    const Params &p = blocks.params();
    double slowest = 0;
    double fastest = never;
    for (double freq : {3.2, 4.0}) {
        slowest = std::max(slowest, blocks.line_delay(p.vlo_v, 7, p.vreg_v, freq).delay_ps);
        fastest = std::min(fastest, blocks.line_delay(p.vhi_v, 0, p.vreg_v, freq).delay_ps);
    }
    double freq_ghz = direction < 0 ? 1000 / (1.05 * slowest) : 1000 / (0.95 * fastest);
    Run run(blocks, freq_ghz, quiet_start(blocks.params()));
    Watch watch;
    watch.attach(run);
    run.chip.run_until(release_ps + 3000 * ns);

    const ControlPins &pins = run.chip.pins();
    bool held = !pins.pd_en && !run.chip.armed() && pins.preset && !pins.fastsel &&
                std::abs(run.chip.vctrl_v() - blocks.params().mid_v) < 0.005;
    bool pass = pins.cal_fail && run.lock_rises == 0 && held && watch.presets == 3;
    return {pass, format("%.2f GHz, cal_fail %.0f, calibrations %.0f, lock rises %.0f", freq_ghz, pins.cal_fail,
                         watch.presets, run.lock_rises) +
                      format(", pump held %.0f", held) + ", bands " + watch.band_list()};
}

// Input stopped for 20 ns while locked: lock falls at CLKLOSS and comes back on the right cycle
Outcome clock_stop(const Blocks &blocks)
{
    const double freq = 3.6;
    Run run(blocks, freq, quiet_start(blocks.params()));
    if (!run.run_to_lock(release_ps + 800 * ns, 100 * ns))
        return {false, "no lock before the stop"};

    double stop_from = run.chip.t_ps() + 10 * ns;
    double stop_until = stop_from + 20 * ns;
    run.chip.source().stop(stop_from, stop_until);
    run.chip.run_until(stop_from);
    double vctrl_before = run.chip.vctrl_v();
    double flag_ps = stop_from + blocks.params().clkloss_ns * ns + 1 * ns;
    run.chip.run_until(flag_ps);
    bool dropped = !run.locked() && !run.chip.pins().pd_en;
    run.chip.run_until(stop_until - 1);
    double vctrl_moved = run.chip.vctrl_v() - vctrl_before;
    bool stayed_low = !run.locked();

    run.chip.run_until(stop_until + 800 * ns);
    Outcome outcome = judge_lock(run, stop_until, format(" after the gap; VCTRL moved %.1f mV before CLKLOSS",
                                                         vctrl_moved * 1000));
    outcome.pass = outcome.pass && dropped && stayed_low;
    if (!dropped)
        outcome.detail += ", lock or EN still high at CLKLOSS";
    return outcome;
}

// The released loop is forced to about 2T through a line extended below the window
Outcome false_lock_2t(const Tables &tables)
{
    const double freq = 3.6;
    const double period = 1000 / freq;
    Tables extended = tables;
    double low_v = tables.params.vlo_v - 0.15;
    for (auto &[table_freq, bands] : extended.line)
        for (auto &[band, points] : bands)
            points.insert(points.begin(), LinePoint{low_v, false, 2.4 * period});
    Blocks blocks(extended);

    Run run(blocks, freq, quiet_start(tables.params));
    Watch watch;
    watch.attach(run);
    bool forced = false;
    double forced_v = 0;
    run.on_ckdiv = [&](Run &r) {
        watch.observe(r);
        if (!forced && !r.chip.pins().preset) {
            LineDelay at_vlo = blocks.line_delay(tables.params.vlo_v, r.chip.pins().band, tables.params.vreg_v, freq);
            double share = (2.4 * period - 2 * period) / (2.4 * period - at_vlo.delay_ps);
            forced_v = low_v + share * (tables.params.vlo_v - low_v);
            r.chip.force_vctrl(forced_v);
            forced = true;
        }
    };
    double two_t_seen = 0;
    run.on_p8 = [&](Run &, const P8Event &event) {
        if (std::abs(event.delay_ps - 2 * period) < period / 4)
            two_t_seen = std::max(two_t_seen, event.delay_ps);
    };
    run.chip.run_until(release_ps + 1500 * ns);

    Outcome outcome = judge_lock(run, release_ps);
    outcome.pass = run.locked() && run.delay_correct() && !run.wrong_lock && forced && two_t_seen > 0 &&
                   watch.false_lock_seen;
    outcome.detail += format(", forced to %.3f V, line reached %.0f ps, false lock flagged %.0f", forced_v,
                             two_t_seen, watch.false_lock_seen);
    return outcome;
}

// Input frequency stepped from 4.0 GHz while locked
Outcome frequency_step(const Blocks &blocks, double to_ghz)
{
    Source source(250, 0.3 * 250);
    Run run(blocks, source, quiet_start(blocks.params()));
    Watch watch;
    watch.attach(run);
    if (!run.run_to_lock(release_ps + 800 * ns, 100 * ns))
        return {false, "no lock at 4.0 GHz"};
    double step_ps = run.chip.t_ps() + 10 * ns;
    run.chip.source().step_period(step_ps, 1000 / to_ghz);
    int rises = run.lock_rises;
    run.chip.run_until(step_ps + 1000 * ns);
    bool tracked = run.lock_rises == rises && run.locked();
    if (tracked)
        run.lock_rise_ps = step_ps;
    return judge_lock(run, step_ps, std::string(tracked ? ", lock held through the step" : ", relocked") +
                                        ", bands " + watch.band_list());
}

// Reset asserted for 20 ns during the band search
Outcome reset_in_search(const Blocks &blocks)
{
    Run run(blocks, 3.6, quiet_start(blocks.params()));
    Watch watch;
    watch.attach(run);
    bool searching = false;
    bool quiet_in_reset = true;
    double assert_ps = never;
    double second_release = never;
    run.on_ckdiv = [&](Run &r) {
        watch.observe(r);
        if (!searching && status_state(watch.status) == state_search && r.chip.t_ps() > release_ps) {
            searching = true;
            assert_ps = r.chip.t_ps() + 20 * ns;
            second_release = assert_ps + 20 * ns;
            r.chip.reset_pulse(assert_ps, second_release);
        }
        if (r.chip.t_ps() > assert_ps + 1 && r.chip.t_ps() < second_release) {
            const ControlPins &pins = r.chip.pins();
            if (pins.lock || pins.pd_en || !pins.preset || pins.regen)
                quiet_in_reset = false;
        }
    };
    run.chip.run_until(release_ps + 1500 * ns);
    if (!searching)
        return {false, "the search never started"};
    Outcome outcome = judge_lock(run, second_release, " after the second release");
    outcome.pass = outcome.pass && quiet_in_reset;
    if (!quiet_in_reset)
        outcome.detail += ", controls not at reset values while reset was low";
    return outcome;
}

// Slowest band whose delay at the search level the samplers read as at most T
int search_answer(const Blocks &blocks, double period, double sampler_ps)
{
    const Params &p = blocks.params();
    int chosen = 0;
    for (int band = 0; band < 8; ++band) {
        LineDelay delay = blocks.line_delay(p.search_v, band, p.vreg_v, 1000 / period);
        if (!delay.stopped && delay.delay_ps < period + sampler_ps)
            chosen = band;
    }
    return chosen;
}

// A sampler offset that makes the search keep a band which cannot reach T even at VHI.
// The released loop pins at VHI and the retry with the next faster band must lock.
Outcome band_boundary_offset(const Blocks &blocks)
{
    const Params &p = blocks.params();
    const int band = 3;
    double period = 1000 / 3.6;
    for (int pass = 0; pass < 3; ++pass)
        period = blocks.line_delay(p.vhi_v, band, p.vreg_v, 1000 / period).delay_ps - 2;
    double at_search = blocks.line_delay(p.search_v, band, p.vreg_v, 1000 / period).delay_ps;
    double offset = at_search - period + 3;
    if (search_answer(blocks, period, offset) != band)
        return {false, format("no frequency near band %.0f where a sampler offset of %.1f ps picks it", band,
                              offset)};

    StartState state = quiet_start(p);
    for (double &sampler : state.offsets.sampler_ps)
        sampler = offset - p.sampler_offset_ps;
    Run run(blocks, Source(period, 0.3 * period), state);
    Watch watch;
    watch.attach(run);
    run.chip.run_until(release_ps + 1200 * ns);

    bool retried = false;
    for (size_t i = 1; i < watch.bands.size(); ++i)
        if (watch.bands[i - 1] == band && watch.bands[i] == band - 1)
            retried = true;
    Outcome outcome = judge_lock(run, release_ps,
                                 format(", %.2f GHz, sampler offset %.1f ps", 1000 / period, offset) + ", bands " +
                                     watch.band_list());
    outcome.pass = outcome.pass && retried && run.chip.pins().band == band - 1;
    return outcome;
}

// Band 4, tested first by the search, is stopped at and below the search level. The case
// frequency puts the answer at band 3, so the search must read the dead band as too slow.
Outcome dead_band(const Tables &tables)
{
    const Params &p = tables.params;
    Blocks live(tables);
    const int answer = 3;
    const int dead = 4;
    double period = 1000 / 3.6;
    for (int pass = 0; pass < 3; ++pass)
        period = live.line_delay(p.search_v, answer, p.vreg_v, 1000 / period).delay_ps + 3;
    if (search_answer(live, period, p.sampler_offset_ps) != answer)
        return {false, format("no frequency where the search picks band %.0f", answer)};

    Tables broken = tables;
    for (auto &[freq, bands] : broken.line)
        for (LinePoint &point : bands[dead])
            if (point.vctrl_v <= p.search_v)
                point.stopped = true;
    Blocks blocks(broken);

    Run run(blocks, Source(period, 0.3 * period), quiet_start(p));
    Watch watch;
    watch.attach(run);
    run.chip.run_until(release_ps + 1200 * ns);

    bool read_slow = watch.bands.size() >= 2;
    for (size_t i = 0; i + 1 < watch.bands.size(); ++i)
        if (watch.bands[i] == dead && (watch.bands[i + 1] & dead))
            read_slow = false;
    Outcome outcome = judge_lock(run, release_ps,
                                 format(", %.2f GHz, %.0f stalled cycles", 1000 / period, run.chip.stalled_cycles()) +
                                     ", bands " + watch.band_list());
    outcome.pass = outcome.pass && read_slow;
    if (!read_slow)
        outcome.detail += ", the dead band was kept by the search";
    return outcome;
}

// registers and interpolator decode, on the controller alone

class Bare {
public:
    Bare()
    {
        logic.reset(true);
        cycle();
        logic.reset(false);
        for (int i = 0; i < 4; ++i)
            cycle();
    }

    void cycle()
    {
        logic.clock(true, inputs);
        logic.clock(false, inputs);
    }

    void write(unsigned address, unsigned data)
    {
        logic.top().reg_addr = address;
        logic.top().reg_wdata = data;
        logic.top().reg_we = 1;
        cycle();
        logic.top().reg_we = 0;
    }

    unsigned read(unsigned address)
    {
        logic.top().reg_addr = address;
        cycle();
        return logic.top().reg_rdata;
    }

    VerilatedController logic;
    ControlInputs inputs;
};

Outcome registers()
{
    Bare bare;
    std::vector<std::string> wrong;
    auto expect = [&](const char *what, unsigned got, unsigned want) {
        if (got != want) {
            std::ostringstream text;
            text << what << " read 0x" << std::hex << got << ", expected 0x" << want;
            wrong.push_back(text.str());
        }
    };
    expect("CTRL after reset", bare.read(0), 0x0001);
    expect("WINDOW after reset", bare.read(4), 16);
    bare.write(4, 8);
    expect("WINDOW", bare.read(4), 8);
    bare.write(2, 5 << 4);
    expect("BAND override", (bare.read(2) >> 4) & 7, 5);
    bare.write(3, 0x55);
    expect("PICODE target", bare.read(3) & 0x7f, 0x55);
    bare.write(0, 0x9);
    expect("CTRL hold and enable", bare.read(0), 0x0009);
    bare.write(0, 0x0);
    expect("CTRL disabled", bare.read(0) & 1, 0);
    expect("STATUS state when disabled", status_state(bare.read(1)), 0);
    bare.write(0, 0x1);
    expect("CTRL enabled", bare.read(0), 0x0001);
    expect("STATUS state after enable", status_state(bare.read(1)) != 0, 1);
    bare.inputs.clkloss = true;
    bare.logic.settle(bare.inputs);
    bare.inputs.clkloss = false;
    bare.cycle();
    expect("STATUS clock loss seen", (bare.read(1) >> 2) & 1, 1);
    bare.write(1, 1 << 2);
    expect("STATUS clock loss cleared", (bare.read(1) >> 2) & 1, 0);
    std::string detail = "CTRL, STATUS, BAND, PICODE and WINDOW";
    for (const std::string &item : wrong)
        detail += "; " + item;
    return {wrong.empty(), detail};
}

int ones(unsigned bits)
{
    int count = 0;
    for (; bits; bits &= bits - 1)
        ++count;
    return count;
}

bool one_hot(unsigned bits) { return bits != 0 && (bits & (bits - 1)) == 0; }

// Code c: pair c/32, odd segment (c/16)%2, fine c%16, even units odd ? 16 - fine : fine
bool decodes(const ControlPins &pins, int code)
{
    int pair = code / 32;
    int odd = (code / 16) % 2;
    int fine = code % 16;
    int units = odd ? 16 - fine : fine;
    return pins.sele == (1u << pair) && pins.selo == (1u << ((pair + odd) % 4)) &&
           pins.weight == ((1u << units) - 1);
}

Outcome pi_decode()
{
    Bare bare;
    std::vector<int> targets;
    for (int code = 0; code < 128; ++code)
        targets.push_back(code);
    for (int code : {0, 64, 5, 100, 31, 32, 127, 1, 96, 47, 48, 16, 15})
        targets.push_back(code);

    std::vector<std::string> wrong;
    auto complain = [&](const std::string &what) {
        if (wrong.size() < 4)
            wrong.push_back(what);
    };
    ControlPins before = bare.logic.pins();
    int cycles = 0;
    for (int target : targets) {
        bare.write(3, target);
        bool reached = false;
        for (int i = 0; i < 300 && !reached; ++i) {
            bare.cycle();
            ++cycles;
            ControlPins now = bare.logic.pins();
            if (!one_hot(now.sele) || !one_hot(now.selo))
                complain(format("select not one-hot at target %.0f", target));
            if (now.weight != ((1u << ones(now.weight)) - 1))
                complain(format("weight not a thermometer at target %.0f", target));
            if (std::abs(ones(now.weight) - ones(before.weight)) > 1)
                complain(format("weight moved more than one unit at target %.0f", target));
            if (now.sele != before.sele && (before.weight != 0 || now.weight != 0))
                complain(format("even select changed under weight at target %.0f", target));
            if (now.selo != before.selo && (before.weight != 0xffff || now.weight != 0xffff))
                complain(format("odd select changed under weight at target %.0f", target));
            if (now.sele != before.sele && now.selo != before.selo)
                complain(format("both selects changed at once at target %.0f", target));
            before = now;
            reached = decodes(now, target) && ((bare.logic.top().reg_rdata >> 8) & 0x7f) == unsigned(target);
        }
        if (!reached)
            complain(format("code %.0f never applied", target));
    }
    std::string detail = format("%.0f targets, all 128 codes, %.0f cycles", targets.size(), cycles);
    for (const std::string &item : wrong)
        detail += "; " + item;
    return {wrong.empty(), detail};
}

}  // namespace

int main(int argc, char **argv)
{
    if (argc != 2) {
        std::cerr << "usage: logic_bench TABLES\n";
        return 2;
    }
    try {
        Tables tables = read_tables(argv[1]);
        Blocks blocks(tables);

        std::vector<std::pair<std::string, std::function<Outcome()>>> cases = {
            {"lock_3p2_ghz", [&] { return lock_from_reset(blocks, 3.2); }},
            {"lock_3p6_ghz", [&] { return lock_from_reset(blocks, 3.6); }},
            {"lock_4p0_ghz", [&] { return lock_from_reset(blocks, 4.0); }},
            {"below_range", [&] { return out_of_range(blocks, -1); }},
            {"above_range", [&] { return out_of_range(blocks, +1); }},
            {"clock_stop_20_ns", [&] { return clock_stop(blocks); }},
            {"false_lock_2t", [&] { return false_lock_2t(tables); }},
            {"frequency_step_4p0_to_3p5", [&] { return frequency_step(blocks, 3.5); }},
            {"frequency_step_4p0_to_3p2", [&] { return frequency_step(blocks, 3.2); }},
            {"reset_in_search", [&] { return reset_in_search(blocks); }},
            {"band_boundary_offset", [&] { return band_boundary_offset(blocks); }},
            {"dead_band", [&] { return dead_band(tables); }},
            {"registers", [&] { return registers(); }},
            {"pi_decode", [&] { return pi_decode(); }},
        };

        int failures = 0;
        for (auto &[name, check] : cases) {
            Outcome outcome = check();
            failures += !outcome.pass;
            std::cout << "case " << name << " " << (outcome.pass ? "pass" : "FAIL") << ": " << outcome.detail
                      << "\n";
        }
        std::cout << "failures = " << failures << "\n";
        return 0;
    } catch (const std::exception &error) {
        std::cerr << "logic_bench: " << error.what() << "\n";
        return 1;
    }
}
