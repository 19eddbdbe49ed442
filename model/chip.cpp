#include "chip.h"

#include <algorithm>
#include <cmath>

// input clock

Source::Source(double period_ps, double first_edge_ps)
    : period_ps_(period_ps), last_ps_(first_edge_ps - period_ps / 2)
{
}

void Source::step_period(double at_ps, double period_ps)
{
    steps_.push_back({at_ps, period_ps});
    std::sort(steps_.begin(), steps_.end());
}

void Source::stop(double from_ps, double until_ps)
{
    stop_from_ = from_ps;
    stop_until_ = until_ps;
}

double Source::period_at(double t_ps) const
{
    double period = period_ps_;
    for (const auto &[at, value] : steps_)
        if (at <= t_ps)
            period = value;
    return period;
}

// A rising edge that falls in the gap waits for its end; a falling edge always follows
// its rising edge, so the clock stops low.
void Source::generate()
{
    Edge edge;
    if (!started_) {
        edge = {last_ps_ + period_at(last_ps_) / 2, true};
        started_ = true;
    } else if (last_rising_)
        edge = {last_ps_ + period_at(last_ps_) / 2, false};
    else {
        edge = {last_ps_ + period_at(last_ps_) / 2, true};
        if (edge.t_ps >= stop_from_ && edge.t_ps < stop_until_)
            edge.t_ps = stop_until_;
    }
    upcoming_.push_back(edge);
    last_ps_ = edge.t_ps;
    last_rising_ = edge.rising;
}

double Source::next_edge_ps()
{
    if (upcoming_.empty())
        generate();
    return upcoming_.front().t_ps;
}

bool Source::next_rising()
{
    if (upcoming_.empty())
        generate();
    return upcoming_.front().rising;
}

void Source::pop()
{
    if (upcoming_.empty())
        generate();
    upcoming_.pop_front();
}

double Source::next_rising_after(double t_ps)
{
    for (size_t i = 0;; ++i) {
        while (i >= upcoming_.size())
            generate();
        if (upcoming_[i].rising && upcoming_[i].t_ps > t_ps)
            return upcoming_[i].t_ps;
    }
}

// chip

Chip::Chip(const Blocks &blocks, Controller *logic, Source source, int divider_phase, double release_ps,
           double vctrl_v, const Offsets &offsets)
    : blocks_(blocks),
      logic_(logic),
      source_(std::move(source)),
      offsets_(offsets),
      vctrl_(vctrl_v),
      vdd_(blocks.params().vdd_v),
      period_(source_.period_at(0)),
      divider_count_(divider_phase),
      ckdiv_(divider_phase % 8 < 4),
      release_ps_(release_ps)
{
    if (logic_) {
        logic_->reset(true);
        logic_->clock(ckdiv_, inputs_);
        apply_pins();
    }
}

// The loop alone runs on a steady clock with VREG at its value in lock. A held chip reads
// only the line, the detector, C_LF and VDD, so it runs on the step mode's reduced tables.
// The regulator, samplers, comparators and CLKLOSS stand still.
void Chip::hold(const ControlPins &pins)
{
    pins_ = pins;
    held_ = true;
}

LineDelay Chip::line() const
{
    if (held_)
        return blocks_.table_delay(vctrl_, pins_.band, 1000.0 / period_);
    if (!blocks_.regulator_up(pins_.regen, vreg_, vdd_))
        return {true, 0};
    return blocks_.line_delay(vctrl_, pins_.band, vreg_, 1000.0 / period_);
}

bool Chip::continuous() const
{
    return !held_ &&
           (pins_.preset || vdd_rate_ != 0 || vreg_ != blocks_.regulator_target_v(pins_.regen, vdd_));
}

// Edges move along the line at 1/T_L of its length a picosecond, so an edge in flight
// feels every change of VCTRL, band or VREG for the rest of its way.
void Chip::advance(double t_ps)
{
    double dt = t_ps - t_;
    if (dt <= 0)
        return;

    LineDelay delay = line();
    if (!delay.stopped)
        for (LineEdge &edge : line_)
            edge.progress += dt / delay.delay_ps;

    if (!held_) {
        if (pins_.preset)
            vctrl_ = blocks_.preset_relax_v(vctrl_, blocks_.preset_level_v(pins_.fastsel, vdd_), dt);

        vdd_ += vdd_rate_ * dt;
        double target = blocks_.regulator_target_v(pins_.regen, vdd_);
        vreg_ = blocks_.regulator_relax_v(vreg_, target, dt);
        if (std::abs(vreg_ - target) < 1e-7)
            vreg_ = target;
    }

    t_ = t_ps;
}

double Chip::line_exit_ps() const
{
    if (line_.empty())
        return never;
    LineDelay delay = line();
    if (delay.stopped)
        return never;
    return t_ + std::max(0.0, 1 - line_.front().progress) * delay.delay_ps;
}

void Chip::run_until(double t_end)
{
    const Params &p = blocks_.params();
    double substep = held_ ? never : std::min({period_ / 8, p.preset_tau_ns * 50, p.regulator_start_ns * 50});

    while (true) {
        double t_line = line_exit_ps();
        double t_input = source_.next_edge_ps();
        double t_sample = samples_.empty() ? never : samples_.front().first;
        double t_loss = inputs_.clkloss || held_ ? never : last_p0_ps_ + blocks_.clkloss_delay_ps();
        double t_release = released_ ? never : release_ps_;
        double t_next = std::min({t_line, t_input, t_sample, t_loss, t_release, assert_ps_});

        if (continuous() && t_ + substep < std::min(t_next, t_end)) {
            advance(t_ + substep);
            continue;
        }
        if (t_next > t_end) {
            advance(t_end);
            return;
        }
        advance(t_next);

        if (t_next == t_line)
            p8_exit();
        else if (t_next == assert_ps_) {
            assert_ps_ = never;
            released_ = false;
            if (logic_) {
                logic_->reset(true);
                logic_->settle(inputs_);
                apply_pins();
            }
        } else if (t_next == t_release) {
            released_ = true;
            if (logic_) {
                logic_->reset(false);
                logic_->settle(inputs_);
                apply_pins();
            }
        } else if (t_next == t_input)
            input_edge();
        else if (t_next == t_sample) {
            int tap = samples_.front().second;
            samples_.erase(samples_.begin());
            sample(tap);
        } else
            clkloss_rise();
    }
}

void Chip::reset_pulse(double assert_ps, double release_ps)
{
    assert_ps_ = assert_ps;
    release_ps_ = release_ps;
}

void Chip::pump(double charge_fc)
{
    vctrl_ = std::clamp(vctrl_ + charge_fc / blocks_.params().c_lf_ff, 0.0, vdd_);
}

// P0, PS and the divider all follow the input edge
void Chip::input_edge()
{
    bool rising = source_.next_rising();
    double t = source_.next_edge_ps();
    source_.pop();

    // launch into the line; a stopped first stage swallows a pulse
    LineDelay delay = line();
    if (delay.stopped && !line_.empty() && line_.back().progress == 0)
        line_.pop_back();
    else
        line_.push_back({t, rising ? source_.next_rising_after(t) : never, rising, 0.0});

    if (!rising) {
        // arming latch opens while P0 is low; FLD enable takes CKDIV on the falling PS edge
        if (!inputs_.clkloss)
            armed_ = enq_;
        fld_enable_ = ckdiv_;
        return;
    }

    period_ = source_.period_at(t);
    if (inputs_.clkloss) {
        inputs_.clkloss = false;
        if (logic_) {
            logic_->settle(inputs_);
            apply_pins();
        }
    }
    last_p0_ps_ = t;

    // with no P8 edge the detector's UP output stays on for the whole cycle
    if (armed_ && delay.stopped) {
        pump(blocks_.pump_current_ma(vctrl_, freq_ghz()) * period_);
        ++stalled_cycles_;
    }

    enq_ = pins_.pd_en && !inputs_.clkloss;

    // samplers of the next PS edge
    if (!held_) {
        double next = source_.next_rising_after(t);
        for (int tap = 0; tap < 8; ++tap)
            samples_.push_back({next + blocks_.params().sampler_offset_ps + offsets_.sampler_ps[tap], tap});
        std::sort(samples_.begin(), samples_.end());
    }

    ++divider_count_;
    bool level = divider_count_ % 8 < 4;
    if (level != ckdiv_)
        ckdiv_edge(level);
}

// Tap k is at k/8 of the line: it shows the level of the newest edge that has passed it
int Chip::tap_level(int tap) const
{
    double position = tap / 8.0;
    for (auto edge = line_.rbegin(); edge != line_.rend(); ++edge)
        if (edge->progress >= position)
            return edge->rising ? 1 : 0;
    return out_level_;
}

void Chip::sample(int tap)
{
    if (fld_enable_)
        held_taps_[tap] = tap_level(tap + 1);
}

void Chip::p8_exit()
{
    LineEdge edge = line_.front();
    line_.pop_front();
    out_level_ = edge.rising ? 1 : 0;
    if (!edge.rising)
        return;

    P8Event event{t_, t_ - edge.launch_ps, t_ - edge.partner_ps, armed_};
    last_delay_ = event.delay_ps;
    if (armed_) {
        double nominal = source_.period_at(edge.launch_ps);
        if (edge.partner_ps - edge.launch_ps > 1.5 * nominal) {
            // no reference edge follows: DN stays on until CLKLOSS disarms the detector
            double disarm = last_p0_ps_ + blocks_.clkloss_delay_ps();
            pump(-blocks_.pump_current_ma(vctrl_, freq_ghz()) * std::max(0.0, disarm - t_));
        } else
            pump(blocks_.detector_charge_fc(event.skew_ps, vctrl_, freq_ghz()));
    }
    if (on_p8)
        on_p8(*this, event);
}

void Chip::clkloss_rise()
{
    inputs_.clkloss = true;
    enq_ = false;
    armed_ = false;
    if (logic_) {
        logic_->settle(inputs_);
        apply_pins();
    }
}

// The logic clocks on the old FLD and comparator values; both registers update just after
void Chip::ckdiv_edge(bool rising)
{
    ckdiv_ = rising;
    if (logic_) {
        logic_->clock(rising, inputs_);
        apply_pins();
    }
    if (!rising || held_)
        return;

    unsigned fld = 0;
    for (int tap = 0; tap < 8; ++tap)
        fld |= static_cast<unsigned>(held_taps_[tap]) << tap;
    inputs_.fld = fld;
    inputs_.vhi = vctrl_ > blocks_.vhi_level_v(vdd_) + offsets_.vhi_mv / 1000;
    inputs_.vlo = vctrl_ < blocks_.vlo_level_v(vdd_) + offsets_.vlo_mv / 1000;
    if (logic_) {
        logic_->settle(inputs_);
        apply_pins();
    }
    if (on_ckdiv_rising)
        on_ckdiv_rising(*this);
}

void Chip::apply_pins()
{
    if (logic_)
        pins_ = logic_->pins();
}
