#include "model/logic.hpp"

#include <algorithm>
#include <string>

#include "Vest_ctrl.h"
#include "verilated.h"

namespace model {

namespace {

constexpr int reset_edges = 4;

// rst_n is released through two flops, so the third edge after release is the first to take a write
constexpr int first_write_edge = 3;

}

struct LogicController::Model {
    VerilatedContext context;
    Vest_ctrl top{&context, "est_ctrl"};
};

std::uint32_t thermometer(int code)
{
    if (code < 0 || code > monitor_taps)
        throw ModelError("monitor code " + std::to_string(code) + " outside 0 .. 20");
    return (std::uint32_t{1} << code) - 1;
}

int ratio_of(int nsel)
{
    switch (nsel) {
    case 0: return 12;
    case 1: return 14;
    case 2: return 16;
    default: throw ModelError("the logic drove nsel " + std::to_string(nsel) + ", which selects no ratio");
    }
}

int nsel_of(int n)
{
    switch (n) {
    case 12: return 0;
    case 14: return 1;
    case 16: return 2;
    default: throw ModelError("no ratio code for N = " + std::to_string(n));
    }
}

LogicController::LogicController(std::vector<RegisterWrite> writes, std::vector<double> resets, int ratio_nsel)
    : model_(std::make_unique<Model>()), writes_(std::move(writes)), resets_(std::move(resets)),
      ratio_nsel_(ratio_nsel)
{
    for (const auto& write : writes_)
        if (write.address < 0 || write.address > 7 || write.data < 0 || write.data > 255)
            throw ModelError("register write " + std::to_string(write.address) + ":" + std::to_string(write.data)
                             + " outside address 0 .. 7 or data 0 .. 255");
    std::stable_sort(writes_.begin(), writes_.end(),
                     [](const RegisterWrite& a, const RegisterWrite& b) { return a.time < b.time; });
    std::sort(resets_.begin(), resets_.end());

    auto& top = model_->top;
    top.ref_clk = 0;
    top.fb_clk = 0;
    top.mon = 0;
    top.reg_addr = 0;
    top.reg_wdata = 0;
    top.reg_we = 0;

    // reset held over a few clocks before time 0, because Verilator starts every flop at zero and
    // the synchronised reset then never sees a falling edge of its own
    top.rst_n = 1;
    top.eval();
    top.rst_n = 0;
    top.eval();
    for (int k = 0; k < reset_edges; ++k) {
        clock_reference();
        clock_feedback();
    }
    top.rst_n = 1;
    top.eval();
}

LogicController::~LogicController()
{
    model_->top.final();
}

void LogicController::read_address(int address)
{
    if (address < 0 || address > 7)
        throw ModelError("register address " + std::to_string(address) + " outside 0 .. 7");
    read_address_ = address;
    model_->top.reg_addr = address;
}

int LogicController::read_data() const
{
    return model_->top.reg_rdata;
}

Controls LogicController::initial() const
{
    return controls();
}

Controls LogicController::controls() const
{
    const auto& top = model_->top;
    Controls c;
    c.band = top.band;
    c.trim = top.trim >= 16 ? static_cast<int>(top.trim) - 32 : static_cast<int>(top.trim);
    c.n = ratio_of(top.nsel);
    c.pump_en = top.pump_en;
    c.vctrl_hold = top.vctrl_hold;
    c.bias_en = top.bias_en;
    return c;
}

Flags LogicController::flags() const
{
    const auto& top = model_->top;
    return {static_cast<bool>(top.locked), static_cast<bool>(top.trimmed), static_cast<bool>(top.lol),
            static_cast<bool>(top.no_band), static_cast<bool>(top.fail)};
}

// each model edge is a whole clock pulse, so the logic sees a rising and a falling edge
void LogicController::clock_reference()
{
    auto& top = model_->top;
    top.ref_clk = 1;
    top.eval();
    top.reg_we = 0;
    top.reg_addr = read_address_;
    top.ref_clk = 0;
    top.eval();
}

void LogicController::clock_feedback()
{
    auto& top = model_->top;
    top.fb_clk = 1;
    top.eval();
    top.fb_clk = 0;
    top.eval();
}

void LogicController::reference_edge(const Edge& edge)
{
    auto& top = model_->top;
    top.mon = thermometer(edge.monitor_code);

    // reset, asserted asynchronously and released just before a rising edge
    if (!resets_.empty() && resets_.front() <= edge.time) {
        resets_.erase(resets_.begin());
        top.rst_n = 0;
        top.eval();
        reset_edges_left_ = reset_edges;
    }
    if (reset_edges_left_ > 0 && --reset_edges_left_ == 0) {
        top.rst_n = 1;
        top.eval();
        last_release_ = edge.time;
        edges_since_release_ = 0;
        ratio_written_ = false;
    }
    const bool in_reset = !top.rst_n;

    // one write an edge, the ratio first
    if (!in_reset && ++edges_since_release_ >= first_write_edge) {
        if (ratio_nsel_ >= 0 && !ratio_written_) {
            top.reg_addr = register_ratio;
            top.reg_wdata = ratio_nsel_;
            top.reg_we = 1;
            ratio_written_ = true;
        } else if (!writes_.empty() && writes_.front().time <= edge.time) {
            top.reg_addr = writes_.front().address;
            top.reg_wdata = writes_.front().data;
            top.reg_we = 1;
            writes_.erase(writes_.begin());
        }
    }

    clock_reference();
    samples_.push_back({edge.time, edge.monitor_code, in_reset, controls(), flags()});
}

Controls LogicController::on_edge(const Edge& edge, const Controls&)
{
    if (edge.kind == EdgeKind::reference)
        reference_edge(edge);
    else
        clock_feedback();
    return controls();
}

}
