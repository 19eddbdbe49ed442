// dll_ctrl as Verilated, on the model's pins
#pragma once

#include <memory>

#include "Vdll_ctrl.h"
#include "chip.h"
#include "verilated.h"

class VerilatedController : public Controller {
public:
    VerilatedController() : context_(std::make_unique<VerilatedContext>()), top_(std::make_unique<Vdll_ctrl>(context_.get()))
    {
        top_->clk = 0;
        top_->rst_n = 0;
        top_->reg_addr = 0;
        top_->reg_wdata = 0;
        top_->reg_we = 0;
        top_->eval();
    }

    ~VerilatedController() override { top_->final(); }

    void reset(bool asserted) override
    {
        top_->rst_n = asserted ? 0 : 1;
        top_->eval();
    }

    void clock(bool level, const ControlInputs &inputs) override
    {
        drive(inputs);
        top_->clk = level ? 1 : 0;
        top_->eval();
    }

    void settle(const ControlInputs &inputs) override
    {
        drive(inputs);
        top_->eval();
    }

    ControlPins pins() const override
    {
        ControlPins pins;
        pins.regen = top_->regen;
        pins.regfast = top_->regfast;
        pins.preset = top_->preset;
        pins.fastsel = top_->fastsel;
        pins.pd_en = top_->pd_en;
        pins.lock = top_->lock;
        pins.cal_fail = top_->cal_fail;
        pins.band = top_->band;
        pins.sele = top_->sele;
        pins.selo = top_->selo;
        pins.weight = top_->weight;
        return pins;
    }

    Vdll_ctrl &top() { return *top_; }

private:
    void drive(const ControlInputs &inputs)
    {
        top_->fld = inputs.fld;
        top_->vhi = inputs.vhi;
        top_->vlo = inputs.vlo;
        top_->clkloss = inputs.clkloss;
    }

    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vdll_ctrl> top_;
};
