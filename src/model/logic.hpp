#pragma once

#include <cstdint>
#include <memory>
#include <vector>

#include "model/loop.hpp"

namespace model {

constexpr int register_ratio = 1;

struct RegisterWrite {
    double time;   // taken on the first reference edge at or after it
    int address;
    int data;
};

struct Flags {
    bool locked = false;
    bool trimmed = false;
    bool lol = false;
    bool no_band = false;
    bool fail = false;
};

// the pins after one reference edge
struct LogicSample {
    double time = 0.0;
    int code = 0;
    bool in_reset = false;
    Controls controls;
    Flags flags;
};

// mon[k] = 1 for k < code
std::uint32_t thermometer(int code);

// nsel 00, 01, 10 to N = 12, 14, 16
int ratio_of(int nsel);
int nsel_of(int n);

// the Verilated est_ctrl as the model's controller; rst_n is released at time 0
class LogicController : public Controller {
public:
    // rst_n falls on the first reference edge at or after each reset time and rises just before
    // the third edge after that one; a ratio_nsel of 0 to 2 is written to the ratio register as
    // soon as writes are accepted after every release
    LogicController(std::vector<RegisterWrite> writes, std::vector<double> resets, int ratio_nsel);
    ~LogicController() override;

    Controls initial() const;
    Controls on_edge(const Edge& edge, const Controls& current) override;

    // the read port is registered, so data follows the address by one reference edge
    void read_address(int address);
    int read_data() const;

    const std::vector<LogicSample>& samples() const { return samples_; }
    double last_release() const { return last_release_; }
    std::size_t writes_left() const { return writes_.size(); }
    std::size_t resets_left() const { return resets_.size() + (reset_edges_left_ > 0 ? 1 : 0); }

private:
    struct Model;

    void clock_reference();
    void clock_feedback();
    void reference_edge(const Edge& edge);
    Controls controls() const;
    Flags flags() const;

    std::unique_ptr<Model> model_;
    std::vector<RegisterWrite> writes_;
    std::vector<double> resets_;
    int ratio_nsel_;
    int read_address_ = 0;

    int reset_edges_left_ = 0;
    int edges_since_release_ = 0;
    bool ratio_written_ = false;
    double last_release_ = 0.0;
    std::vector<LogicSample> samples_;
};

}
