// Logic testbench around the model

#include <algorithm>
#include <array>
#include <climits>
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <exception>
#include <functional>
#include <memory>
#include <stdexcept>
#include <string>
#include <vector>

#include "Vrx_logic.h"
#include "Vrx_logic___024root.h"
#include "verilated.h"

#include "swetra_model.h"

namespace {

// Register map of rx_regs
constexpr int kCommand = 0x00;
constexpr int kStatus = 0x01;
constexpr int kRangeFlags = 0x02;
constexpr int kEndFlags = 0x03;
constexpr int kErrors = 0x04;
constexpr int kMsbErrors = 0x05;
constexpr int kCtleCode = 0x06;
constexpr int kOuter = 0x07;
constexpr int kTrimFirst = 0x08;
constexpr int kPhase = 0x14;
constexpr int kEye = 0x15;
constexpr int kEyeRunsLow = 0x16;
constexpr int kEyeRunsHigh = 0x17;
constexpr int kMarginDepthRegister = 0x18;
constexpr int kMarginWordsRegister = 0x19;
constexpr int kMarginStatusRegister = 0x1A;
constexpr int kMarginMaskRegister = 0x1B;

constexpr int kTrain = 1 << 0;
constexpr int kWake = 1 << 1;
constexpr int kStop = 1 << 2;
constexpr int kClear = 1 << 3;
constexpr int kMargin = 1 << 4;

constexpr std::uint32_t kDoneBit = 1u << 3;
constexpr std::uint32_t kTimeoutBit = 1u << 5;
constexpr std::uint32_t kClockLostBit = 1u << 6;
constexpr std::uint32_t kBusyBit = 1u << 7;
constexpr std::uint32_t kStaleBit = 1u << 12;
constexpr std::uint32_t kEyeTimeoutBit = 1u << 3;
constexpr std::uint32_t kEyeSearchBit = 1u << 4;
constexpr std::uint32_t kMarginRunning = 1u << 0;
constexpr std::uint32_t kMarginDone = 1u << 1;
constexpr std::uint32_t kMarginRefused = 1u << 2;
constexpr std::uint32_t kMarginClamped = 1u << 3;

// Byte 2 of STATUS: a stopped phase in bits 3:0, clk2g stopped in bit 4
constexpr int kClocksByte = 2;
constexpr int kClk2gStopped = 1 << 4;

// Steps of rx_train as it drives step
constexpr int kIdleStep = 0;
constexpr int kCalStep = 1;
constexpr int kDoneStep = 5;
constexpr int kFailedStep = 6;
constexpr int kEyeStep = 7;

// Time-outs of rx_train, summed over its five steps
constexpr long kCalTimeout = 8192;
constexpr long kEyeTimeout = 18000;
constexpr long kTrainingTimeout = kCalTimeout + kEyeTimeout + 2048 + 8192 + 8192;
constexpr long kWakeTimeout = 2048 + 8192;
constexpr long kMarginWords = 4096;
constexpr long kFailedWords = 1024;
constexpr long kIdleWords = 2000;
constexpr long kCleanWords = 1024;
constexpr int kDefaultOuter = 36;

// Budgets of cold training, of its eye search and of wake
constexpr long kTrainingBudget = 15000;
constexpr long kEyeBudget = 10000;
constexpr long kWakeBudget = 2000;

// Interpolator walk of rx_phase, and the narrowest eye that the search accepts
constexpr int kSettings = swetra::kSettings;
constexpr int kWeights = swetra::kWeights;
constexpr long kPhaseSettleCycles = 4 * 8;
constexpr int kNarrowestEye = 4;

// Depth of the eye search's probe after reset, in trim words, and its field in EYE
constexpr int kProbeWords = 8;
constexpr int kProbeShift = 5;

// Independent scan of the model: cycles to settle and to count at each setting
constexpr int kScanSettleCycles = 16;
constexpr int kScanCycles = 192;

// Words that rx_train lets a new code settle before it counts votes, less
// the deserialiser and checker pipeline
constexpr int kSettleCycles = 4 * (16 - 4);

// Half periods in ps. clk_ref is about 105.6 MHz, in no simple ratio to clk2g.
constexpr std::int64_t kClk2gHalf = 250;
constexpr std::int64_t kClkRefHalf = 4737;

// clk_ref near its 1 GHz limit, and at exactly a quarter of the toggles' rate
constexpr std::int64_t kFastClkRefHalf = 503;
constexpr std::int64_t kLockedClkRefHalf = 1000;

// clk_ref cycles of one window of the clock monitors; a stopped clock is flagged
// within two
constexpr long kWindowCycles = 1024;

// clk_ref cycles near 1 GHz for two levels of the clk2g activity toggle (128 ns each)
constexpr long kRecoveryCycles = 2 * 128000 / (2 * kFastClkRefHalf) + 64;

// Margin command: words a step in units of 16, and the steps of one UI
constexpr long kMarginWordUnit = 16;
constexpr int kMarginSteps = 16;
constexpr long kMarginPollWords = 32;
constexpr long kCaseMarginWords = 16;

// Words that a renewed model needs to fill its symbols and the checker to settle
constexpr long kRenewWords = 64;

// Trim words after reset: lower, centre and upper slicer of a bank
constexpr int kResetTrims[3] = {0x23, 0x80, 0xA4};

// clk_ref cycles after which rx_regs answers a read from its clk_ref copy, and
// the longest that the bench waits for any answer
constexpr long kStaleCycles = 63;
constexpr long kReadCycles = 256;

const char* const kLevels[3] = {"lo", "mid", "hi"};

// Bytes of each register, least significant first
int register_bytes(int address) {
    switch (address) {
    case kStatus:
    case kRangeFlags:
    case kEndFlags:
    case kMarginMaskRegister:
        return 2;
    case kErrors:
    case kMsbErrors:
    case kEyeRunsLow:
    case kEyeRunsHigh:
        return 4;
    default:
        return 1;
    }
}

std::string slicer_name(int slicer) {
    return "b" + std::to_string(slicer / 3) + kLevels[slicer % 3];
}

int signed_position(int word) { return word >= 128 ? word - 128 : -(word % 128) - 1; }

void figure(const std::string& name, long value) { std::printf("%s = %ld\n", name.c_str(), value); }

struct Options {
    std::string params;
    std::string channel;
    std::string mode;
    std::string trace;
    bool fixed_phase = false;
    long words = 0;
    long depth_max = 8;
};

class Bench {
public:
    Bench(const swetra::Parameters& parameters, const std::vector<double>& channel, double step_s)
        : context_(new VerilatedContext), top_(new Vrx_logic{context_.get(), "rx_logic"}),
          lane_(new swetra::Lane(parameters, channel, step_s)), parameters_(parameters), channel_(channel),
          step_s_(step_s) {
        if (lane_->latency_cycles() > kSettleCycles)
            throw std::runtime_error("model latency of " + std::to_string(lane_->latency_cycles()) +
                                     " cycles is longer than the calibration settles");
        top_->clk2g = 0;
        top_->clk_ref = 0;
        top_->rst_n = 0;
        top_->dout = 0;
        top_->reg_addr = 0;
        top_->reg_byte = 0;
        top_->reg_wdata = 0;
        top_->reg_write = 0;
        top_->reg_read = 0;
        top_->phase_toggle = 0;
        top_->eval();

        // Hold reset with both clocks running, then release
        for (int edge = 0; edge < 400; ++edge) advance();
        top_->rst_n = 1;
        for (int cycle = 0; cycle < 8; ++cycle) reference_fall();
        last_setting_ = top_->pi_setting;
    }

    // Verilator erases the model's public scopes from the thread's context, so make it
    // this bench's own before the model goes
    ~Bench() {
        Verilated::threadContextp(context_.get());
        top_->final();
        top_.reset();
        if (trace_) std::fclose(trace_);
    }

    Bench(const Bench&) = delete;
    Bench& operator=(const Bench&) = delete;

    void open_trace(const std::string& path) {
        trace_ = std::fopen(path.c_str(), "w");
        if (!trace_) throw std::runtime_error("cannot write the trace " + path);
        std::fprintf(trace_, "word_clock,step");
        for (int s = 0; s < swetra::kSlicers; ++s) std::fprintf(trace_, ",%s", slicer_name(s).c_str());
        std::fprintf(trace_, ",errors,phase,ctle_code,msb_errors\n");
    }

    // Host port on clk_ref
    void write(int address, int value) {
        reference_fall();
        top_->reg_addr = address;
        top_->reg_wdata = value;
        top_->reg_write = 1;
        reference_fall();
        top_->reg_write = 0;
    }

    // Strobe a read and hold the address until reg_ready. A read that is never
    // answered stops the case.
    int read_byte(int address, int index) {
        reference_fall();
        top_->reg_addr = address;
        top_->reg_byte = index;
        top_->reg_read = 1;
        reference_fall();
        top_->reg_read = 0;
        for (long cycle = 0; cycle < kReadCycles; ++cycle) {
            if (top_->reg_ready) {
                read_cycles_ = cycle;
                return top_->reg_rdata;
            }
            reference_fall();
        }
        throw std::runtime_error("no answer to a read of register " + std::to_string(address) + " byte " +
                                 std::to_string(index) + " in " + std::to_string(kReadCycles) + " clk_ref cycles");
    }

    // Whole register, byte 0 first, so a wide register comes from one capture
    std::uint32_t read(int address) {
        std::uint32_t value = 0;
        for (int index = 0; index < register_bytes(address); ++index)
            value |= std::uint32_t(read_byte(address, index)) << (8 * index);
        return value;
    }

    // clk_ref cycles that the last byte waited for after its strobe
    long read_cycles() const { return read_cycles_; }

    bool settle_writes() {
        for (int attempt = 0; attempt < 256; ++attempt)
            if (!(read(kStatus) & kBusyBit)) return true;
        return false;
    }

    // Runs counted in word clocks
    long run_words(long count, const std::function<bool()>& stop = nullptr) {
        long start = word_clocks_;
        while (word_clocks_ - start < count) {
            advance();
            if (stop && stop()) break;
        }
        return word_clocks_ - start;
    }

    void run_reference_cycles(long count) {
        for (long cycle = 0; cycle < count; ++cycle) reference_fall();
    }

    int trim_word(int slicer) const {
        return (top_->trim[slicer / 4] >> (8 * (slicer % 4))) & 0xFF;
    }

    std::array<int, swetra::kSlicers> trims() const {
        std::array<int, swetra::kSlicers> words{};
        for (int s = 0; s < swetra::kSlicers; ++s) words[s] = trim_word(s);
        return words;
    }

    // Words driven on the first word clock of the eye search
    const std::array<int, swetra::kSlicers>& eye_trims() const { return eye_trims_; }

    // Stop and restart every phase, clk2g with them
    void stop_clock() { clock_running_ = false; }
    void start_clock() { clock_running_ = true; }
    void set_sending(bool sending) { sending_ = sending; }

    // Hold ck pins stuck, one bit a pin, or release them with 0
    void stick_pins(int pins) { stuck_pins_ = pins; }

    // Phases that run, one bit a phase. Phase i mixes pins q + i and q + i + 1 (mod 4)
    // at quadrant q, so a stuck pin stops both phases that mix it.
    int running_phases() const {
        if (!clock_running_) return 0;
        int quadrant = top_->pi_setting / kWeights;
        int stopped = 0;
        for (int phase = 0; phase < 4; ++phase) {
            int first = (quadrant + phase) % 4;
            int second = (first + 1) % 4;
            if ((stuck_pins_ >> first) & 1 || (stuck_pins_ >> second) & 1) stopped |= 1 << phase;
        }
        return 0xF & ~stopped;
    }

    void set_reference_half(std::int64_t half) { reference_half_ = half; }

    // Assert or release rst_n between clock edges
    void set_reset(bool asserted) {
        top_->rst_n = asserted ? 0 : 1;
        top_->eval();
    }
    void run_edges(int count) {
        for (int edge = 0; edge < count; ++edge) advance();
    }

    // Flip one dout bit on each listed cycle from now on
    void inject(const std::vector<std::uint16_t>& masks) { flips_ = masks; flip_index_ = 0; }
    bool injecting() const { return flip_index_ < flips_.size(); }

    // Walk of the interpolator setting, as the slice sees it each 2 GHz cycle
    struct Step {
        long cycle;
        int setting;
    };
    void clear_walk() {
        walk_.clear();
        code_changes_ = 0;
    }
    const std::vector<Step>& walk() const { return walk_; }
    long code_changes() const { return code_changes_; }
    long setting_jumps() const { return setting_jumps_; }
    long shortest_step_gap() const { return shortest_gap_; }
    long eye_words() const { return eye_words_; }

    // Words that the margin command judged since the last clear, in order, with the
    // setting and centre trim words that they were sampled at
    struct Judged {
        int setting;
        std::uint64_t word;
        std::array<int, 4> centre_trims;
    };
    void clear_judged() { judged_.clear(); }
    const std::vector<Judged>& judged() const { return judged_; }

    long word_clocks() const { return word_clocks_; }
    int latency_cycles() const { return lane_->latency_cycles(); }

    // Start the model afresh at the present setting, with a noise seed of its own. Take
    // the link out of service first, because the model returns no decision until its
    // symbols fill again.
    void renew_lane() {
        swetra::Parameters parameters = parameters_;
        parameters.set("seed", parameters.get("seed", 0.0) + double(++renewals_));
        lane_ = std::make_unique<swetra::Lane>(parameters, channel_, step_s_);
    }
    Vrx_logic& top() { return *top_; }
    const swetra::Controls& last_controls() const { return last_controls_; }

private:
    // Step to the next clock edge. Each running phase's ÷2 toggle changes on every
    // edge of clk2g, which divides phase 0. The toggles' offsets within the period
    // do not matter to the logic, which only catches their edges.
    void advance() {
        int phases = running_phases();

        // Restart stopped clocks at their next edge from now, not where they stopped
        if (phases && next_fast_ <= now_) next_fast_ = now_ + kClk2gHalf;

        std::int64_t next = phases ? std::min(next_fast_, next_reference_) : next_reference_;
        now_ = next;
        if (phases && next_fast_ == next) {
            if (phases & 1) {
                if (top_->clk2g) {
                    top_->clk2g = 0;
                    drive_cycle();
                } else {
                    top_->clk2g = 1;
                }
            }
            top_->phase_toggle = top_->phase_toggle ^ phases;
            next_fast_ += kClk2gHalf;
        }
        if (next_reference_ == next) {
            top_->clk_ref = !top_->clk_ref;
            next_reference_ += reference_half_;
        }
        bool word_clock_was = top_->clk_word;
        top_->eval();
        if (!word_clock_was && top_->clk_word) word_clock();
    }

    void reference_fall() {
        while (true) {
            bool was_high = top_->clk_ref;
            advance();
            if (was_high && !top_->clk_ref) return;
        }
    }

    int prbs_bit() {
        int bit = ((prbs_ >> 6) ^ (prbs_ >> 5)) & 1;
        prbs_ = ((prbs_ << 1) | bit) & 0x7F;
        return bit;
    }

    // One 2 GHz cycle of the slice, launched after the falling edge of clk2g
    void drive_cycle() {
        static const int gray[4] = {-3, -1, 3, 1};
        std::array<int, swetra::kSymbolsPerCycle> symbols{};
        for (int j = 0; j < swetra::kSymbolsPerCycle; ++j) {
            if (sending_) {
                int msb = prbs_bit();
                int lsb = prbs_bit();
                symbols[j] = gray[2 * msb + lsb];
            }
        }

        swetra::Controls controls;
        controls.cal = top_->cal;
        controls.ctle_code = top_->ctle_code;
        controls.phase = top_->pi_setting;
        for (int s = 0; s < swetra::kSlicers; ++s) controls.trim[s] = trim_word(s);
        if (cycles_ > 0 && controls.ctle_code != last_controls_.ctle_code) ++code_changes_;
        last_controls_ = controls;
        follow_setting(controls.phase);

        std::uint16_t dout = lane_->cycle(symbols, controls);
        if (flip_index_ < flips_.size()) dout ^= flips_[flip_index_++];
        top_->dout = dout;
        count_msb_errors(dout);
        ++cycles_;
    }

    // Record each change of the setting, with any that is not one step forward
    void follow_setting(int setting) {
        if (setting == last_setting_) return;
        int move = (setting - last_setting_ + kSettings) % kSettings;
        if (move != 1) ++setting_jumps_;
        if (last_step_cycle_ >= 0) shortest_gap_ = std::min(shortest_gap_, cycles_ - last_step_cycle_);
        last_step_cycle_ = cycles_;
        last_setting_ = setting;
        walk_.push_back({cycles_, setting});
    }

    // Check the msb stream against its own PRBS7 recursion, for the trace
    void count_msb_errors(std::uint16_t dout) {
        for (int j = 0; j < swetra::kSymbolsPerCycle; ++j) {
            int msb = (dout >> (2 * j)) & 1;
            int predicted = ((msb_history_ >> 6) ^ (msb_history_ >> 5)) & 1;
            if (msb_seen_ >= 7 && msb != predicted) ++msb_errors_;
            msb_history_ = ((msb_history_ << 1) | msb) & 0x7F;
            msb_seen_ = std::min(msb_seen_ + 1, 7);
        }
    }

    void word_clock() {
        ++word_clocks_;

        // Keep the word that the margin command judges on this edge, which was held
        // since the last edge
        if (judging_) judged_.push_back(held_);
        judging_ = top_->rootp->rx_logic__DOT__margin__DOT__judging;
        held_.setting = top_->pi_setting;
        held_.word = top_->word;
        for (int bank = 0; bank < 4; ++bank) held_.centre_trims[bank] = trim_word(3 * bank + 1);

        if (top_->step == kEyeStep) {
            if (eye_words_ == 0) eye_trims_ = trims();
            ++eye_words_;
        }
        if (trace_) {
            std::fprintf(trace_, "%ld,%d", word_clocks_, int(top_->step));
            for (int s = 0; s < swetra::kSlicers; ++s) std::fprintf(trace_, ",%d", signed_position(trim_word(s)));
            std::fprintf(trace_, ",%d,%d,%d,%ld\n", int(top_->word_errors), int(top_->pi_setting),
                         int(top_->ctle_code), msb_errors_);
        }
        msb_errors_ = 0;
    }

    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vrx_logic> top_;
    std::unique_ptr<swetra::Lane> lane_;
    swetra::Parameters parameters_;
    std::vector<double> channel_;
    double step_s_;
    int renewals_ = 0;
    swetra::Controls last_controls_;
    std::array<int, swetra::kSlicers> eye_trims_{};
    std::FILE* trace_ = nullptr;

    std::int64_t now_ = 0;
    std::int64_t next_fast_ = kClk2gHalf;
    std::int64_t next_reference_ = 3 * kClkRefHalf / 2;
    bool clock_running_ = true;
    int stuck_pins_ = 0;
    std::int64_t reference_half_ = kClkRefHalf;
    bool judging_ = false;
    Judged held_{};
    std::vector<Judged> judged_;
    bool sending_ = true;
    int prbs_ = 0x7F;
    long word_clocks_ = 0;
    long cycles_ = 0;
    long eye_words_ = 0;
    int last_setting_ = 0;
    long last_step_cycle_ = -1;
    long setting_jumps_ = 0;
    long code_changes_ = 0;
    long shortest_gap_ = LONG_MAX;
    std::vector<Step> walk_;
    unsigned msb_history_ = 0;
    int msb_seen_ = 0;
    long msb_errors_ = 0;
    long read_cycles_ = 0;
    std::vector<std::uint16_t> flips_;
    std::size_t flip_index_ = 0;
};

struct Setup {
    swetra::Parameters parameters;
    std::vector<double> channel;
    double step_s = 0.0;
};

// Training and wake, each counted in word clocks
struct Training {
    bool done = false;
    long word_clocks = 0;
};

// Run until done rises, after the done of any earlier run has dropped, or until the
// sequencer gives up. A failed sequence is watched a while longer for a late done.
Training run_to_done(Bench& bench, long start, long limit) {
    bool cleared = false;
    bool started = false;
    bench.run_words(limit - (bench.word_clocks() - start), [&] {
        int step = bench.top().step;
        cleared = cleared || bench.top().done == 0;
        started = started || (step != kIdleStep && step != kFailedStep);
        return (cleared && bench.top().done != 0) || (started && step == kFailedStep);
    });
    if (bench.top().step == kFailedStep) bench.run_words(kFailedWords, [&] { return bench.top().done != 0; });
    Training result;
    result.done = cleared && bench.top().done != 0;
    result.word_clocks = bench.word_clocks() - start;
    return result;
}

// The logic chooses its own CTLE code, so training writes none
Training train(Bench& bench, long limit) {
    long start = bench.word_clocks();
    bench.write(kCommand, kTrain);
    return run_to_done(bench, start, limit);
}

Training wake(Bench& bench, long limit) {
    long start = bench.word_clocks();
    bench.write(kCommand, kWake);
    return run_to_done(bench, start, limit);
}

// Offset that no trim code can cancel: the reach of the end words past the
// zero-code threshold, with a quarter more
double beyond_range_mv(const swetra::Parameters& parameters) {
    double lowest = parameters.get("trim_mv_w127");
    double minus_zero = parameters.get("trim_mv_w0");
    double plus_zero = parameters.get("trim_mv_w128");
    double highest = parameters.get("trim_mv_w255");
    if (!(lowest < minus_zero && minus_zero <= plus_zero && plus_zero < highest))
        throw std::invalid_argument("trim transfer in the parameters is not monotonic");
    double zero = 0.5 * (minus_zero + plus_zero);
    double reach = std::max(highest - zero, zero - lowest);
    return 1.25 * reach + std::fabs(zero);
}

std::string offset_name(int slicer) { return "offset_mv_" + slicer_name(slicer); }

// What the eye search left in the registers
struct Outcome {
    int ctle_code = 0;
    int setting = 0;
    bool eye_timeout = false;
    std::array<int, swetra::kCodes> runs{};
    std::array<int, swetra::kSlicers> trims{};
    std::array<int, swetra::kSlicers> eye_trims{};
};

Outcome read_outcome(Bench& bench) {
    Outcome outcome;
    bench.run_reference_cycles(32);
    std::uint32_t eye = bench.read(kEye);
    outcome.ctle_code = int(eye & 7);
    outcome.eye_timeout = (eye & kEyeTimeoutBit) != 0;
    outcome.setting = int(bench.read(kPhase));
    std::uint32_t low = bench.read(kEyeRunsLow);
    std::uint32_t high = bench.read(kEyeRunsHigh);
    for (int code = 0; code < 4; ++code) {
        outcome.runs[code] = int((low >> (8 * code)) & 0xFF);
        outcome.runs[code + 4] = int((high >> (8 * code)) & 0xFF);
    }
    outcome.trims = bench.trims();
    outcome.eye_trims = bench.eye_trims();
    return outcome;
}

int circular(int value, int size) { return ((value % size) + size) % size; }

// Write a setting and wait out the forward walk to it
bool walk_to(Bench& bench, int target) {
    int distance = circular(target - bench.top().pi_setting, kSettings);
    bench.write(kPhase, target);
    if (!bench.settle_writes()) return false;
    bench.run_words(kPhaseSettleCycles / 4 * (distance + 2));
    bench.run_reference_cycles(32);
    return true;
}

// Eye of one CTLE code by an independent scan of the model
struct Eye {
    std::array<bool, kWeights> pass{};
    int run = 0;
    double centre = 0.0;
    bool wraps = false;
    int disagreeing = 0;
    int loose_run = 0;  // longest run of weights clean in at least one quadrant
};

// Longest circular run of passing weights, found from the start of each run
void widest_run(Eye& eye) {
    eye.run = 0;
    for (int start = 0; start < kWeights; ++start) {
        if (!eye.pass[start] || eye.pass[circular(start - 1, kWeights)]) continue;
        int length = 0;
        while (length < kWeights && eye.pass[circular(start + length, kWeights)]) ++length;
        if (length > eye.run) {
            eye.run = length;
            eye.centre = std::fmod(start + 0.5 * (length - 1), double(kWeights));
            eye.wraps = start + length > kWeights;
        }
    }
    if (std::all_of(eye.pass.begin(), eye.pass.end(), [](bool pass) { return pass; })) {
        eye.run = kWeights;
        eye.centre = 0.5 * (kWeights - 1);
        eye.wraps = true;
    }
}

// Trim word moved by a number of positions along the signed trim axis, clamped at
// its ends. Bit 7 is the sign and bits 6:0 the magnitude, with word 0 just below
// the middle.
int moved_word(int word, int positions) {
    int position = (word & 0x80) ? (word & 0x7F) : -1 - (word & 0x7F);
    position = std::clamp(position + positions, -128, 127);
    return position >= 0 ? 0x80 | position : (-1 - position) & 0x7F;
}

// Walk the model through every setting of every code, one step a cycle as the slice
// allows, with the given trims, and count msb errors against the PRBS7 recursion.
// The centre slicers sit probe words off their trims as the logic's search puts them,
// banks 0 and 2 above and banks 1 and 3 below.
std::array<Eye, swetra::kCodes> scan_model(const swetra::Parameters& parameters, const Setup& setup,
                                           const std::array<int, swetra::kSlicers>& trims,
                                           int probe = kProbeWords) {
    static const int gray[4] = {-3, -1, 3, 1};
    swetra::Lane lane(parameters, setup.channel, setup.step_s);
    swetra::Controls controls;
    controls.trim = trims;
    for (int bank = 0; bank < 4; ++bank) {
        int& centre = controls.trim[3 * bank + 1];
        centre = moved_word(centre, bank % 2 ? -probe : probe);
    }
    int prbs = 0x7F;
    auto next_bit = [&prbs] {
        int bit = ((prbs >> 6) ^ (prbs >> 5)) & 1;
        prbs = ((prbs << 1) | bit) & 0x7F;
        return bit;
    };

    std::array<Eye, swetra::kCodes> eyes{};
    unsigned history = 0;
    for (int code = 0; code < swetra::kCodes; ++code) {
        std::array<long, kSettings> errors{};
        for (int setting = 0; setting < kSettings; ++setting) {
            controls.ctle_code = code;
            controls.phase = setting;
            long ones = 0;
            for (int cycle = 0; cycle < kScanSettleCycles + kScanCycles; ++cycle) {
                std::array<int, swetra::kSymbolsPerCycle> symbols{};
                for (int j = 0; j < swetra::kSymbolsPerCycle; ++j) {
                    int msb = next_bit();
                    symbols[j] = gray[2 * msb + next_bit()];
                }
                std::uint16_t dout = lane.cycle(symbols, controls);
                for (int j = 0; j < swetra::kSymbolsPerCycle; ++j) {
                    int msb = (dout >> (2 * j)) & 1;
                    int predicted = ((history >> 6) ^ (history >> 5)) & 1;
                    history = ((history << 1) | msb) & 0x7F;
                    if (cycle < kScanSettleCycles) continue;
                    ones += msb;
                    if (msb != predicted) ++errors[setting];
                }
            }
            if (ones == 0) errors[setting] = 1;
        }

        // A weight passes when it is error-free in all four quadrants. The logic tests
        // each weight in one quadrant only, so where the quadrants disagree its run may
        // reach the loose run, that of the weights clean in at least one quadrant.
        Eye& eye = eyes[code];
        Eye loose;
        for (int weight = 0; weight < kWeights; ++weight) {
            int clean = 0;
            for (int quadrant = 0; quadrant < 4; ++quadrant) clean += errors[quadrant * kWeights + weight] == 0;
            eye.pass[weight] = clean == 4;
            loose.pass[weight] = clean > 0;
            if (clean != 0 && clean != 4) ++eye.disagreeing;
        }
        widest_run(eye);
        widest_run(loose);
        eye.loose_run = loose.run;
    }
    return eyes;
}

std::string mask_text(const Eye& eye) {
    std::string text;
    for (bool pass : eye.pass) text += pass ? '+' : '.';
    return text;
}

// Checks of a cold training's eye search against the independent scan
std::string check_eye(const swetra::Parameters& parameters, const Setup& setup, const Outcome& outcome,
                      const std::string& name, bool straddles, double* centre = nullptr,
                      int probe = kProbeWords) {
    auto eyes = scan_model(parameters, setup, outcome.trims, probe);
    auto widest_of = [](const std::array<Eye, swetra::kCodes>& scanned) {
        int widest = 0;
        for (const Eye& eye : scanned) widest = std::max(widest, eye.run);
        return widest;
    };

    // Scan again without the probe where the logic searched again
    if (widest_of(eyes) < kNarrowestEye) {
        std::printf("%s: no code passes under the probe in the scan, scanned again without it\n", name.c_str());
        eyes = scan_model(parameters, setup, outcome.trims, 0);
    }
    int widest = widest_of(eyes);
    for (int code = 0; code < swetra::kCodes; ++code)
        std::printf("%s: code %d scan %s run %d (loose %d, %d weights disagreeing) centre %.1f, logic run %d\n",
                    name.c_str(), code, mask_text(eyes[code]).c_str(), eyes[code].run, eyes[code].loose_run,
                    eyes[code].disagreeing, eyes[code].centre, outcome.runs[code]);
    const Eye& chosen = eyes[outcome.ctle_code];
    int weight = outcome.setting % kWeights;
    double off = std::fabs(weight - chosen.centre);
    off = std::min(off, kWeights - off);
    std::printf("%s: logic chose code %d setting %d (weight %d), scan centre %.1f, %.1f steps off\n",
                name.c_str(), outcome.ctle_code, outcome.setting, weight, chosen.centre, off);
    std::fflush(stdout);
    if (centre && chosen.run > 0) *centre = chosen.centre;

    if (outcome.eye_timeout) return "eye-search time-out flag set";

    // Check the probe on the centre slicers, up in banks 0 and 2 and down in 1 and 3
    for (int bank = 0; bank < 4; ++bank) {
        int slicer = 3 * bank + 1;
        int expected = moved_word(outcome.trims[slicer], bank % 2 ? -probe : probe);
        if (outcome.eye_trims[slicer] != expected)
            return "slicer " + slicer_name(slicer) + " searched at word " + std::to_string(outcome.eye_trims[slicer]) +
                   ", expected " + std::to_string(expected);
    }
    if (straddles && !chosen.wraps) return "the scan's eye of the chosen code does not straddle the walk's start";

    // Keep a code of the logic's own longest run, whichever tied code the depth picks
    int logic_longest = *std::max_element(outcome.runs.begin(), outcome.runs.end());
    if (outcome.runs[outcome.ctle_code] != logic_longest)
        return "code " + std::to_string(outcome.ctle_code) + " kept with a run of " +
               std::to_string(outcome.runs[outcome.ctle_code]) + ", the longest is " + std::to_string(logic_longest);
    if (chosen.run + 1 < widest)
        return "code " + std::to_string(outcome.ctle_code) + " has a scan run of " + std::to_string(chosen.run) +
               ", the widest is " + std::to_string(widest);
    // The logic's run of each code lies between the scan's run in every quadrant and its
    // loose run, within one weight for the logic's own noise
    for (int code = 0; code < swetra::kCodes; ++code)
        if (outcome.runs[code] < eyes[code].run - 1 || outcome.runs[code] > eyes[code].loose_run + 1)
            return "code " + std::to_string(code) + " run " + std::to_string(outcome.runs[code]) +
                   " outside the scan's runs of " + std::to_string(eyes[code].run) + " (every quadrant) to " +
                   std::to_string(eyes[code].loose_run) + " (any quadrant), within one";
    if (!chosen.pass[weight]) return "final weight " + std::to_string(weight) + " fails in the scan";
    if (off > 1.0) return "final weight " + std::to_string(weight) + " is more than one step from the scan's centre";
    return "";
}

// Every change of the setting one step forward, at least a settle time apart
std::string check_walk(const Bench& bench) {
    if (bench.setting_jumps() != 0) return std::to_string(bench.setting_jumps()) + " jumps of the setting";
    if (bench.shortest_step_gap() < kPhaseSettleCycles)
        return "steps of the setting " + std::to_string(bench.shortest_step_gap()) + " cycles apart";
    return "";
}

// One period of the msb stream as the bench sends it
std::array<int, 127> msb_period() {
    std::array<int, 127> period{};
    int prbs = 0x7F;
    auto next_bit = [&prbs] {
        int bit = ((prbs >> 6) ^ (prbs >> 5)) & 1;
        prbs = ((prbs << 1) | bit) & 0x7F;
        return bit;
    };
    for (int& msb : period) {
        msb = next_bit();
        next_bit();
    }
    return period;
}

// msb errors of consecutive words against the stream sent, at the alignment with the
// fewest. Every other alignment disagrees on about half the symbols, so this is the
// sampled one unless the words fail on nearly as many.
long msb_errors(const std::vector<std::uint64_t>& words) {
    static const std::array<int, 127> sent = msb_period();
    std::array<long, 127> ones{};
    std::array<long, 127> zeros{};
    long position = 0;
    for (std::uint64_t word : words) {
        for (int symbol = 0; symbol < 32; ++symbol) {
            ((word >> (2 * symbol)) & 1 ? ones : zeros)[position % 127] += 1;
            ++position;
        }
    }
    long fewest = LONG_MAX;
    for (int shift = 0; shift < 127; ++shift) {
        long errors = 0;
        for (int residue = 0; residue < 127; ++residue)
            errors += sent[(shift + residue) % 127] ? zeros[residue] : ones[residue];
        fewest = std::min(fewest, errors);
    }
    return words.empty() ? 0 : fewest;
}

// Count msb errors on words of known content: the stream sent at an odd alignment,
// with flips on msb bits and on lsb bits
std::string check_msb_errors() {
    const std::array<int, 127> sent = msb_period();
    std::vector<std::uint64_t> words(48);
    std::uint64_t lsb = 0x9E3779B97F4A7C15ull;
    for (std::size_t n = 0; n < words.size(); ++n) {
        std::uint64_t word = 0;
        for (int symbol = 0; symbol < 32; ++symbol) {
            std::uint64_t msb = std::uint64_t(sent[(37 + 32 * n + symbol) % 127]);
            lsb = lsb * 6364136223846793005ull + 1442695040888963407ull;
            word |= msb << (2 * symbol) | (lsb >> 63) << (2 * symbol + 1);
        }
        words[n] = word;
    }
    if (long errors = msb_errors(words); errors != 0) return std::to_string(errors) + " errors on the clean stream";

    std::vector<std::uint64_t> lsb_flipped = words;
    for (int flip = 0; flip < 5; ++flip) lsb_flipped[7 * flip + 3] ^= 1ull << (2 * (5 * flip + 1) + 1);
    if (long errors = msb_errors(lsb_flipped); errors != 0) return std::to_string(errors) + " errors for 5 lsb flips";

    std::vector<std::uint64_t> msb_flipped = words;
    for (int flip = 0; flip < 5; ++flip) msb_flipped[7 * flip + 3] ^= 1ull << (2 * (5 * flip + 1));
    if (long errors = msb_errors(msb_flipped); errors != 5) return std::to_string(errors) + " errors for 5 msb flips";
    return "";
}

// One step of a margin command as the bench saw it
struct MarginStep {
    int setting = 0;
    long words = 0;
    long errors = 0;
    std::array<int, 4> centre_trims{};
    bool probe_steady = true;
};

struct MarginRun {
    std::uint32_t status = 0;
    std::uint32_t mask = 0;
    long word_clocks = 0;
    std::vector<MarginStep> steps;
};

// Run one margin command from the host's side, and group the words that it judged by
// their setting, one group a step
MarginRun run_margin(Bench& bench, int depth, long words) {
    bench.write(kMarginDepthRegister, depth & 0xFF);
    bench.write(kMarginWordsRegister, int((words / kMarginWordUnit) & 0xFF));
    bench.clear_judged();
    long start = bench.word_clocks();
    bench.write(kCommand, kMargin);
    if (!bench.settle_writes()) throw std::runtime_error("margin command never reached the word clock");

    MarginRun run;
    long limit = kMarginSteps * (words + 64) + 1024;
    run.status = bench.read(kMarginStatusRegister);
    while ((run.status & kMarginRunning) && bench.word_clocks() - start < limit) {
        bench.run_words(kMarginPollWords);
        run.status = bench.read(kMarginStatusRegister);
    }
    run.word_clocks = bench.word_clocks() - start;
    run.mask = bench.read(kMarginMaskRegister);

    // Start the model afresh once the command has ended. Each command walks the setting
    // a whole period forward, and the model keeps symbols in hand for only 16 periods.
    bench.renew_lane();
    bench.run_words(kRenewWords);

    std::vector<std::vector<std::uint64_t>> groups;
    for (const Bench::Judged& judged : bench.judged()) {
        if (run.steps.empty() || judged.setting != run.steps.back().setting) {
            run.steps.push_back({judged.setting, 0, 0, judged.centre_trims, true});
            groups.emplace_back();
        }
        MarginStep& step = run.steps.back();
        if (judged.centre_trims != step.centre_trims) step.probe_steady = false;
        groups.back().push_back(judged.word);
        ++step.words;
    }
    for (std::size_t n = 0; n < run.steps.size(); ++n) run.steps[n].errors = msb_errors(groups[n]);
    return run;
}

// Centre trim words under the probe, each held at the trim ends
std::array<int, 4> probed_centres(const std::array<int, swetra::kSlicers>& trims, int depth, bool* clamps) {
    std::array<int, 4> centres{};
    for (int bank = 0; bank < 4; ++bank) {
        int word = trims[3 * bank + 1];
        int position = signed_position(word) + depth;
        if (clamps && (position > 127 || position < -128)) *clamps = true;
        centres[bank] = moved_word(word, depth);
    }
    return centres;
}

// A finished command: 16 steps from the trained setting, each judging the word count
// under the probe, and no passing step with an error
std::string check_margin(const MarginRun& run, int trained_setting, const std::array<int, swetra::kSlicers>& trims,
                         int depth, long words) {
    if (run.status & kMarginRefused) return "refused";
    if (run.status & kMarginRunning) return "still running after " + std::to_string(run.word_clocks) + " word clocks";
    if (!(run.status & kMarginDone)) return "ended without done";
    if (run.steps.size() != std::size_t(kMarginSteps))
        return "judged " + std::to_string(run.steps.size()) + " steps, not " + std::to_string(kMarginSteps);

    bool clamps = false;
    std::array<int, 4> expected = probed_centres(trims, depth, &clamps);
    if (bool(run.status & kMarginClamped) != clamps)
        return std::string("clamped flag ") + (clamps ? "clear" : "set") + " at depth " + std::to_string(depth);

    for (int n = 0; n < kMarginSteps; ++n) {
        const MarginStep& step = run.steps[n];
        std::string name = "step " + std::to_string(n);
        if (circular(step.setting - trained_setting, kSettings) != n)
            return name + " judged at setting " + std::to_string(step.setting) + " from " + std::to_string(trained_setting);
        if (step.words != words)
            return name + " judged " + std::to_string(step.words) + " words, not " + std::to_string(words);
        if (!step.probe_steady || step.centre_trims != expected) return name + " ran with other centre trims";
        if ((run.mask >> n) & 1 && step.errors != 0)
            return name + " passed with " + std::to_string(step.errors) + " msb errors";
    }
    return "";
}

// Weights at which the skewed cases put the scan's eye centre of the default run. At
// weight 0 the eye straddles the walk's start, which is setting 0 after reset.
struct Skew {
    int centre;
    bool straddles;
};
const Skew kSkews[] = {{0, true}, {5, false}, {10, false}};

// Slicer noise that closes every eye, far above the model's own
constexpr double kClosingNoiseMv = 40.0;

// Noise that closes every code under the deepest probe and leaves the plain eye open
constexpr double kProbeClosingNoiseMv = 4.0;
constexpr int kDeepestProbeWords = 14;

class Cases {
public:
    explicit Cases(const Setup& setup) : setup_(setup) {}

    int run() {
        if (std::string problem = check_msb_errors(); !problem.empty())
            throw std::runtime_error("msb error count: " + problem);

        // Trained link shared by the cases that need one
        std::printf("cases: cold training\n");
        auto bench = std::make_unique<Bench>(setup_.parameters, setup_.channel, setup_.step_s);
        std::printf("cases: model latency of %d cycles\n", bench->latency_cycles());
        Outcome outcome;
        bool trained = check("cold_training", [&] { return cold_training(*bench, outcome); });
        std::string untrained = "no trained link, cold training failed";
        check("eye_default", [&] {
            return trained ? check_eye(setup_.parameters, setup_, outcome, "eye_default", false, &centre_) : untrained;
        });
        check("prbs_count", [&] { return trained ? prbs_count(*bench) : untrained; });
        check("wake", [&] { return trained ? wake_retained(*bench) : untrained; });
        check("override", [&] { return trained ? override_codes(*bench) : untrained; });
        check("phase_write", [&] { return trained ? phase_write(*bench) : untrained; });
        check("margin_scan", [&] { return trained ? margin_scan(*bench) : untrained; });
        check("margin_clamp", [&] { return trained ? margin_clamp(*bench) : untrained; });
        check("margin_refused_traffic", [&] { return trained ? margin_refused_traffic(*bench) : untrained; });
        check("error_carry", [&] { return trained ? error_carry(*bench) : untrained; });
        check("stale_read", [&] { return trained ? stale_read(*bench) : untrained; });
        check("clock_lost", [&] { return trained ? clock_lost(*bench) : untrained; });
        bench.reset();

        // Move the forwarded clock against the data, by whole steps of the mean
        // interpolator step from the default run's eye centre
        double step_ps = (setup_.parameters.get("pi_delay_ps_w15") - setup_.parameters.get("pi_delay_ps_w0")) /
                         (kWeights - 1);
        for (const Skew& skew : kSkews) {
            std::string name = "eye_centre_" + std::to_string(skew.centre);
            check(name, [&] {
                if (centre_ < 0) return std::string("no eye centre from the default run");
                double shift_ps = std::round(centre_ - skew.centre) * step_ps;
                return skewed_eye(name, shift_ps, skew.straddles);
            });
        }

        // Every eye closed by the model's noise
        check("eye_closed", [&] { return eye_closed(); });

        // Every code closed under the deepest probe, open without it
        check("eye_probe_fallback", [&] { return eye_probe_fallback(); });

        // Host's own code and setting, with the eye search off
        check("eye_search_off", [&] { return trained ? eye_search_off(outcome) : untrained; });

        // One slicer beyond trim range, for both signs, upper and lower
        double beyond = beyond_range_mv(setup_.parameters);
        std::printf("cases: offsets beyond range of %.1f mV\n", beyond);
        for (int slicer : {5, 6}) {
            for (int sign : {1, -1}) {
                std::string name = "range_" + slicer_name(slicer) + (sign > 0 ? "_positive" : "_negative");
                check(name, [&] { return out_of_range(slicer, sign * beyond); });
            }
        }

        // Training with a margin command refused during its eye search, clock loss and
        // reset in the middle of a scan, and the four phases watched, all on one more bench
        auto second = std::make_unique<Bench>(setup_.parameters, setup_.channel, setup_.step_s);
        bool retrained = check("margin_refused_training", [&] {
            return trained ? margin_refused_training(*second, outcome) : untrained;
        });
        check("margin_clock_loss", [&] {
            return retrained ? margin_clock_loss(*second) : std::string("no link from margin_refused_training");
        });
        check("margin_reset", [&] {
            return retrained ? margin_reset(*second) : std::string("no link from margin_refused_training");
        });
        check("phase_watch", [&] { return phase_watch(*second); });
        second.reset();

        figure("failures", failures_);
        figure("cases", cases_);
        return failures_;
    }

private:
    bool check(const std::string& name, const std::function<std::string()>& body) {
        std::string reason;
        try {
            reason = body();
        } catch (const std::exception& error) {
            reason = std::string("exception: ") + error.what();
        }
        ++cases_;
        if (reason.empty()) {
            std::printf("case %s: pass\n", name.c_str());
        } else {
            ++failures_;
            std::printf("case %s: FAIL %s\n", name.c_str(), reason.c_str());
        }
        std::fflush(stdout);
        return reason.empty();
    }

    std::string cold_training(Bench& bench, Outcome& outcome) {
        if (bench.top().pi_setting != 0) return "setting not 0 after reset";
        Training result = train(bench, kTrainingTimeout + kMarginWords);
        if (!result.done) return "done never came in " + std::to_string(result.word_clocks) + " word clocks";
        training_word_clocks_ = result.word_clocks;
        std::printf("cold_training: done after %ld word clocks, eye search %ld\n", result.word_clocks,
                    bench.eye_words());
        if (result.word_clocks >= kTrainingBudget)
            return "training took " + std::to_string(result.word_clocks) + " word clocks";
        if (bench.eye_words() > kEyeBudget) return "eye search took " + std::to_string(bench.eye_words()) + " word clocks";

        std::uint32_t status = bench.read(kStatus);
        if (status & kTimeoutBit) return "time-out flag set";
        if (std::uint32_t flags = bench.read(kRangeFlags)) return "range flags " + std::to_string(flags);
        if (std::uint32_t flags = bench.read(kEndFlags)) return "end-code flags " + std::to_string(flags);
        outcome = read_outcome(bench);
        if (int(bench.read(kCtleCode)) != outcome.ctle_code) return "ctle_code differs from the chosen code";
        if (bench.top().ctle_code != outcome.ctle_code) return "the slice is not at the chosen code";
        if (bench.top().pi_setting != outcome.setting) return "setting register differs from pi_setting";
        if (std::string walk = check_walk(bench); !walk.empty()) return walk;

        // Count errors over a clean run after done
        bench.run_words(kCleanWords);
        if (std::uint32_t errors = bench.read(kErrors)) return std::to_string(errors) + " errors after done";
        return "";
    }

    std::string prbs_count(Bench& bench) {
        bench.write(kCommand, kClear);
        if (!bench.settle_writes()) return "clear never reached the word clock";
        if (std::uint32_t errors = bench.read(kErrors)) return std::to_string(errors) + " errors before injection";

        // Flip msb and lsb bits of different symbols, five cycles apart
        const int msb_flips = 23;
        const int lsb_flips = 17;
        std::vector<std::uint16_t> masks;
        for (int flip = 0; flip < msb_flips + lsb_flips; ++flip) {
            int symbol = (3 * flip) % swetra::kSymbolsPerCycle;
            int bit = flip < msb_flips ? 2 * symbol : 2 * symbol + 1;
            masks.push_back(std::uint16_t(1u << bit));
            for (int gap = 0; gap < 4; ++gap) masks.push_back(0);
        }
        bench.inject(masks);
        bench.run_words(long(masks.size()) / 4 + 64);
        bench.run_reference_cycles(32);
        if (bench.injecting()) return "injection did not finish";

        long whole = bench.read(kErrors);
        long msb = bench.read(kMsbErrors);
        if (whole != msb_flips + lsb_flips || msb != msb_flips)
            return "counted " + std::to_string(whole) + " and " + std::to_string(msb) + " on msb, injected " +
                   std::to_string(msb_flips + lsb_flips) + " and " + std::to_string(msb_flips);
        if (!bench.top().locked) return "checker lost lock";
        return "";
    }

    std::string wake_retained(Bench& bench) {
        auto before = bench.trims();
        int setting = bench.top().pi_setting;
        int code = bench.top().ctle_code;
        bench.clear_walk();
        bench.set_sending(false);
        bench.run_words(kIdleWords);
        if (bench.trims() != before) return "codes moved while idle";
        bench.set_sending(true);

        Training result = wake(bench, kWakeTimeout + kMarginWords);
        if (!result.done) return "done never came after wake";
        std::printf("wake: done after %ld word clocks\n", result.word_clocks);
        if (bench.trims() != before) return "wake changed a code";
        for (int s = 0; s < swetra::kSlicers; ++s)
            if (int(bench.read(kTrimFirst + s)) != before[s]) return "register of " + slicer_name(s) + " differs";
        if (!bench.walk().empty()) return "the setting moved during idle or wake";
        if (bench.top().pi_setting != setting) return "wake changed the setting";
        if (bench.top().ctle_code != code) return "wake changed the CTLE code";
        if (int(bench.read(kPhase)) != setting) return "setting register differs after wake";
        return "";
    }

    std::string override_codes(Bench& bench) {
        const int slicer = 4;
        int original = bench.trim_word(slicer);
        int forced = original ^ 0x03;
        int trained_code = bench.top().ctle_code;
        int other_code = (trained_code + 3) % 8;

        bench.write(kTrimFirst + slicer, forced);
        bench.write(kCtleCode, other_code);
        if (!bench.settle_writes()) return "writes never reached the word clock";
        bench.run_words(4);
        if (bench.last_controls().trim[slicer] != forced) return "model did not receive the trim";
        if (bench.last_controls().ctle_code != other_code) return "model did not receive ctle_code";
        if (int(bench.read(kTrimFirst + slicer)) != forced) return "trim register reads back wrong";
        if (int(bench.read(kCtleCode)) != other_code) return "ctle_code register reads back wrong";
        if (bench.last_controls().phase != bench.top().pi_setting) return "model did not receive the setting";
        if (int(bench.read(kOuter)) != kDefaultOuter) return "outer threshold register reads back wrong";

        // Restore both codes
        bench.write(kTrimFirst + slicer, original);
        bench.write(kCtleCode, trained_code);
        if (!bench.settle_writes()) return "restore never reached the word clock";
        bench.run_words(4);
        if (bench.last_controls().trim[slicer] != original) return "model did not receive the restored trim";
        return "";
    }

    // Walk forward to written settings, across the wrap, and one step back,
    // which takes 62 steps, then return to the trained setting
    std::string phase_write(Bench& bench) {
        int start = bench.top().pi_setting;
        for (int target : {60, 4, 2, start}) {
            int from = bench.top().pi_setting;
            int distance = circular(target - from, kSettings);
            bench.clear_walk();
            if (!walk_to(bench, target)) return "setting write never reached the word clock";

            const auto& walk = bench.walk();
            std::printf("phase_write: %d to %d in %zu steps\n", from, target, walk.size());
            if (int(walk.size()) != distance)
                return "walk from " + std::to_string(from) + " to " + std::to_string(target) + " took " +
                       std::to_string(walk.size()) + " steps, forward is " + std::to_string(distance);
            int previous = from;
            for (std::size_t n = 0; n < walk.size(); ++n) {
                if (walk[n].setting != circular(previous + 1, kSettings))
                    return "step from " + std::to_string(previous) + " to " + std::to_string(walk[n].setting);
                if (n > 0 && walk[n].cycle - walk[n - 1].cycle < kPhaseSettleCycles)
                    return "steps " + std::to_string(walk[n].cycle - walk[n - 1].cycle) + " cycles apart";
                previous = walk[n].setting;
            }
            if (bench.top().pi_setting != target) return "setting stopped at " + std::to_string(bench.top().pi_setting);
            if (int(bench.read(kPhase)) != target) return "setting register reads back wrong";
        }
        return check_walk(bench);
    }

    std::string skewed_eye(const std::string& name, double shift_ps, bool straddles) {
        swetra::Parameters parameters = setup_.parameters;
        parameters.set("ck_phase_ps", parameters.get("ck_phase_ps") + shift_ps);
        std::printf("%s: ck_phase_ps %.2f, %+.2f ps from the default\n", name.c_str(),
                    parameters.get("ck_phase_ps"), shift_ps);
        Bench bench(parameters, setup_.channel, setup_.step_s);
        Training result = train(bench, kTrainingTimeout + kMarginWords);
        if (!result.done) return "done never came in " + std::to_string(result.word_clocks) + " word clocks";
        std::printf("%s: done after %ld word clocks, eye search %ld\n", name.c_str(), result.word_clocks,
                    bench.eye_words());
        if (result.word_clocks >= kTrainingBudget)
            return "training took " + std::to_string(result.word_clocks) + " word clocks";
        if (std::string walk = check_walk(bench); !walk.empty()) return walk;
        Outcome outcome = read_outcome(bench);
        bench.run_words(kCleanWords);
        if (std::uint32_t errors = bench.read(kErrors)) return std::to_string(errors) + " errors after done";
        return check_eye(parameters, setup_, outcome, name, straddles);
    }

    std::string eye_closed() {
        swetra::Parameters parameters = setup_.parameters;
        parameters.set("noise_mv", kClosingNoiseMv);
        Bench bench(parameters, setup_.channel, setup_.step_s);
        Training result = train(bench, kTrainingTimeout + kMarginWords);
        if (result.done) return "done came after " + std::to_string(result.word_clocks) + " word clocks";
        Outcome outcome = read_outcome(bench);
        std::uint32_t status = bench.read(kStatus);
        int widest = *std::max_element(outcome.runs.begin(), outcome.runs.end());
        std::printf("eye_closed: widest run %d, eye search %ld word clocks\n", widest, bench.eye_words());
        if (!outcome.eye_timeout) return "eye-search time-out flag not set";
        if (!(status & kTimeoutBit)) return "time-out flag not set";
        if (int((status >> 9) & 7) != kEyeStep) return "timed out in step " + std::to_string((status >> 9) & 7);
        if (status & kDoneBit) return "status shows done";
        if (widest >= kNarrowestEye) return "a run of " + std::to_string(widest) + " steps";
        if (std::uint32_t flags = bench.read(kRangeFlags)) return "range flags " + std::to_string(flags);
        return check_walk(bench);
    }

    std::string eye_probe_fallback() {
        swetra::Parameters parameters = setup_.parameters;
        parameters.set("noise_mv", kProbeClosingNoiseMv);
        Bench bench(parameters, setup_.channel, setup_.step_s);
        bench.write(kEye, kEyeSearchBit | std::uint32_t(kDeepestProbeWords / 2) << kProbeShift);
        Training result = train(bench, kTrainingTimeout + kMarginWords);
        if (!result.done) return "training never finished";
        Outcome outcome = read_outcome(bench);
        std::printf("eye_probe_fallback: eye search %ld word clocks\n", bench.eye_words());
        if (bench.eye_words() <= kEyeBudget) return "the search ran once";
        return check_eye(parameters, setup_, outcome, "eye_probe_fallback", false, nullptr, kDeepestProbeWords);
    }

    // Train at the cold training's code and weight, one quadrant on, with the
    // eye search off. The host's code and setting must stay.
    std::string eye_search_off(const Outcome& trained) {
        Bench bench(setup_.parameters, setup_.channel, setup_.step_s);
        if (!(bench.read(kEye) & kEyeSearchBit)) return "eye search bit clear after reset";
        if (int(2 * ((bench.read(kEye) >> kProbeShift) & 7)) != kProbeWords)
            return "probe field reads " + std::to_string((bench.read(kEye) >> kProbeShift) & 7) + " after reset";
        int code = trained.ctle_code;
        int setting = circular(trained.setting + kWeights, kSettings);

        // Clear the bit, then write the code and walk to the setting
        bench.write(kEye, 0);
        bench.write(kCtleCode, code);
        if (!walk_to(bench, setting)) return "writes never reached the word clock";
        if (bench.read(kEye) & kEyeSearchBit) return "eye search bit reads back set after clearing";
        if (bench.top().pi_setting != setting) return "setting stopped at " + std::to_string(bench.top().pi_setting);
        if (bench.top().ctle_code != code) return "the slice is not at the written code";
        if (std::string walk = check_walk(bench); !walk.empty()) return walk;
        std::printf("eye_search_off: code %d, setting %d walked in %zu steps\n", code, setting, bench.walk().size());

        // Train, and hold the code and setting throughout
        bench.clear_walk();
        auto before = bench.trims();
        Training result = train(bench, kTrainingTimeout + kMarginWords);
        if (!result.done) return "done never came in " + std::to_string(result.word_clocks) + " word clocks";
        std::printf("eye_search_off: done after %ld word clocks\n", result.word_clocks);
        if (bench.eye_words() != 0) return "the eye search ran for " + std::to_string(bench.eye_words()) + " word clocks";
        if (!bench.walk().empty()) return "the setting moved " + std::to_string(bench.walk().size()) + " times";
        if (bench.code_changes() != 0) return "the CTLE code changed " + std::to_string(bench.code_changes()) + " times";
        if (bench.trims() == before) return "no trim moved";

        // Check the registers and a clean run after done
        std::uint32_t status = bench.read(kStatus);
        if (status & kTimeoutBit) return "time-out flag set";
        if (std::uint32_t flags = bench.read(kRangeFlags)) return "range flags " + std::to_string(flags);
        if (std::uint32_t flags = bench.read(kEndFlags)) return "end-code flags " + std::to_string(flags);
        Outcome outcome = read_outcome(bench);
        if (outcome.eye_timeout) return "eye-search time-out flag set";
        for (int code_run : outcome.runs)
            if (code_run != 0) return "an eye run of " + std::to_string(code_run) + " with the search off";
        if (int(bench.read(kCtleCode)) != code) return "ctle_code register reads back wrong";
        if (outcome.setting != setting) return "setting register reads back wrong";
        bench.run_words(kCleanWords);
        if (std::uint32_t errors = bench.read(kErrors)) return std::to_string(errors) + " errors after done";
        return "";
    }

    // An error count that carries from 0xFF to 0x100 between the reads of its
    // byte 0 and byte 1. Byte 1 must come from the capture that byte 0 made.
    std::string error_carry(Bench& bench) {
        bench.write(kCommand, kClear);
        if (!bench.settle_writes()) return "clear never reached the word clock";
        if (std::uint32_t errors = bench.read(kErrors)) return std::to_string(errors) + " errors before injection";

        // Flip 255 msb bits, one every five cycles
        auto flips = [&bench](int count) {
            std::vector<std::uint16_t> masks;
            for (int flip = 0; flip < count; ++flip) {
                masks.push_back(std::uint16_t(1u << (2 * ((3 * flip) % swetra::kSymbolsPerCycle))));
                for (int gap = 0; gap < 4; ++gap) masks.push_back(0);
            }
            bench.inject(masks);
            bench.run_words(long(masks.size()) / 4 + 64);
            return !bench.injecting();
        };
        if (!flips(255)) return "first injection did not finish";
        int low = bench.read_byte(kErrors, 0);
        if (low != 0xFF) return "byte 0 reads " + std::to_string(low) + " after 255 errors";

        // One more error, then the rest of the count
        if (!flips(1)) return "second injection did not finish";
        int carried[3];
        for (int index = 1; index < 4; ++index) carried[index - 1] = bench.read_byte(kErrors, index);
        std::printf("error_carry: bytes 0x%02X 0x%02X 0x%02X 0x%02X across the carry\n", low, carried[0], carried[1],
                    carried[2]);
        if (carried[0] != 0 || carried[1] != 0 || carried[2] != 0)
            return "bytes 1 to 3 read " + std::to_string(carried[0]) + ", " + std::to_string(carried[1]) + ", " +
                   std::to_string(carried[2]) + " instead of the captured 0";

        // A new read of byte 0 captures the carried count
        std::uint32_t whole = bench.read(kErrors);
        std::uint32_t msb = bench.read(kMsbErrors);
        if (whole != 0x100 || msb != 0x100)
            return "counts read " + std::to_string(whole) + " and " + std::to_string(msb) + " on msb, expected 256";
        if (!bench.top().locked) return "checker lost lock";

        // Leave the counts clear for the cases after this one
        bench.write(kCommand, kClear);
        if (!bench.settle_writes()) return "clear never reached the word clock";
        return "";
    }

    // Reads with clk2g stopped, first before clock_lost rises and then after,
    // and a clean read once clk2g runs again
    std::string stale_read(Bench& bench) {
        std::uint32_t status = bench.read(kStatus);
        if (status & kStaleBit) return "stale bit set with clk2g running";

        // Time live reads at several phases of clk_ref against clk_word
        long fastest = LONG_MAX;
        long slowest = 0;
        for (int attempt = 0; attempt < 16; ++attempt) {
            bench.run_reference_cycles(attempt % 5);
            bench.read_byte(kStatus, 0);
            fastest = std::min(fastest, bench.read_cycles());
            slowest = std::max(slowest, bench.read_cycles());
        }
        std::printf("stale_read: live reads answered %ld to %ld clk_ref cycles after the strobe\n", fastest, slowest);
        if (slowest >= kStaleCycles) return "a live read took " + std::to_string(slowest) + " clk_ref cycles";
        int trim = bench.trim_word(0);

        // Wait out the request that clk_word no longer answers
        bench.stop_clock();
        status = std::uint32_t(bench.read_byte(kStatus, 0));
        long waited = bench.read_cycles();
        status |= std::uint32_t(bench.read_byte(kStatus, 1)) << 8;
        std::printf("stale_read: STATUS 0x%04X after %ld clk_ref cycles with clk2g stopped\n", status, waited);
        if (status & kClockLostBit) return "clock_lost already set";
        if (waited < kStaleCycles - 2 || waited > kStaleCycles + 8)
            return "answered after " + std::to_string(waited) + " clk_ref cycles, expected " + std::to_string(kStaleCycles);
        if (!(status & kStaleBit)) return "stale bit not set";
        if (!(status & kDoneBit) || int(status & 7) != kDoneStep) return "step and done lost";

        // A register with no clk_ref copy reads 0
        int stale_trim = bench.read_byte(kTrimFirst, 0);
        if (stale_trim != 0) return "trim of b0lo reads " + std::to_string(stale_trim) + " from clk_ref";

        // Restart clk2g. The first STATUS still reports the stale answers, the next does not.
        bench.start_clock();
        bench.run_words(512);
        std::uint32_t first = bench.read(kStatus);
        std::uint32_t second = bench.read(kStatus);
        std::printf("stale_read: STATUS 0x%04X then 0x%04X with clk2g running again\n", first, second);
        if (first & kClockLostBit) return "clock_lost set after the restart";
        if (!(first & kStaleBit)) return "stale bit cleared before it was read";
        if (second & kStaleBit) return "stale bit not cleared by its read";
        if (bench.read(kTrimFirst) != std::uint32_t(trim)) return "trim of b0lo reads wrong after the restart";
        if (!bench.top().done) return "training lost done";
        return "";
    }

    // clk2g stopped for good. Every read is answered from clk_ref at once.
    std::string clock_lost(Bench& bench) {
        if (bench.read(kStatus) & kClockLostBit) return "clock_lost set with clk2g running";

        bench.stop_clock();
        long words = bench.word_clocks();
        bench.run_reference_cycles(4096);
        if (bench.word_clocks() != words) return "clk_word still running";
        std::uint32_t status = bench.read(kStatus);
        if (bench.read_cycles() != 0) return "STATUS waited " + std::to_string(bench.read_cycles()) + " clk_ref cycles";
        if (!(status & kClockLostBit)) return "clock_lost not set";
        if (!(status & kStaleBit)) return "stale bit not set";
        if (!(status & kDoneBit) || int(status & 7) != kDoneStep) return "status lost done";
        if (status & kTimeoutBit) return "time-out flag set";
        if (int clocks = bench.read_byte(kStatus, kClocksByte); clocks != (0xF | kClk2gStopped))
            return "clock flags read " + std::to_string(clocks) + " with every clock stopped";
        if (std::uint32_t flags = bench.read(kRangeFlags)) return "range flags " + std::to_string(flags);
        std::uint32_t eye = bench.read(kEye);
        if (!(eye & kEyeSearchBit) || int(2 * ((eye >> kProbeShift) & 7)) != kProbeWords)
            return "EYE reads " + std::to_string(eye);
        return "";
    }

    // Take the link out of service after done
    static std::string stop_link(Bench& bench) {
        bench.write(kCommand, kStop);
        if (!bench.settle_writes()) return "stop never reached the word clock";
        bench.run_words(4);
        if (bench.top().step != kIdleStep) return "step " + std::to_string(bench.top().step) + " after stop";
        return "";
    }

    // Wake within its budget, with every code, the CTLE code and the setting as trained
    static std::string wake_as_trained(Bench& bench, const std::string& name) {
        auto trims = bench.trims();
        int setting = bench.top().pi_setting;
        int code = bench.top().ctle_code;
        Training result = wake(bench, kWakeTimeout + kMarginWords);
        if (!result.done) return "done never came after wake";
        std::printf("%s: wake done after %ld word clocks\n", name.c_str(), result.word_clocks);
        if (result.word_clocks > kWakeBudget) return "wake took " + std::to_string(result.word_clocks) + " word clocks";
        if (bench.trims() != trims) return "wake changed a code";
        if (bench.top().pi_setting != setting) return "wake changed the setting";
        if (bench.top().ctle_code != code) return "wake changed the CTLE code";
        return "";
    }

    // Scan from 8 trim words above the trained centre codes to 8 below, then wake
    std::string margin_scan(Bench& bench) {
        auto trained = bench.trims();
        int setting = bench.top().pi_setting;
        int code = bench.top().ctle_code;
        if (std::string stopped = stop_link(bench); !stopped.empty()) return stopped;

        for (int depth = 8; depth >= -8; --depth) {
            MarginRun run = run_margin(bench, depth, kCaseMarginWords);
            std::printf("margin_scan: depth %+d mask 0x%04X in %ld word clocks\n", depth, unsigned(run.mask),
                        run.word_clocks);
            std::string at = "depth " + std::to_string(depth) + ": ";
            if (std::string problem = check_margin(run, setting, trained, depth, kCaseMarginWords); !problem.empty())
                return at + problem;
            if (bench.trims() != trained) return at + "a probe is left on the trims";
            if (bench.top().pi_setting != setting) return at + "setting " + std::to_string(bench.top().pi_setting);
            if (depth == 0 && !(run.mask & 1)) return at + "the trained point fails";
        }

        bench.clear_walk();
        if (std::string woken = wake_as_trained(bench, "margin_scan"); !woken.empty()) return woken;
        if (bench.trims() != trained || bench.top().pi_setting != setting || bench.top().ctle_code != code)
            return "the link woke off its trained point";
        for (int s = 0; s < swetra::kSlicers; ++s)
            if (int(bench.read(kTrimFirst + s)) != trained[s]) return "register of " + slicer_name(s) + " differs";
        if (int(bench.read(kPhase)) != setting) return "setting register differs after wake";
        if (int(bench.read(kCtleCode)) != code) return "CTLE code register differs after wake";
        return "";
    }

    // Depths past both trim ends: each centre code held at its end, never wrapped. The
    // command at the top end is stopped by the host once its probe shows.
    std::string margin_clamp(Bench& bench) {
        auto trained = bench.trims();
        int setting = bench.top().pi_setting;
        if (std::string stopped = stop_link(bench); !stopped.empty()) return stopped;

        bool top_clamps = false;
        std::array<int, 4> top = probed_centres(trained, 127, &top_clamps);
        bench.write(kMarginDepthRegister, 127);
        bench.write(kMarginWordsRegister, int(kCaseMarginWords / kMarginWordUnit));
        bench.write(kCommand, kMargin);
        if (!bench.settle_writes()) return "margin command never reached the word clock";
        std::uint32_t status = bench.read(kMarginStatusRegister);
        auto probed = bench.trims();
        for (int bank = 0; bank < 4; ++bank)
            if (probed[3 * bank + 1] != top[bank])
                return "centre of bank " + std::to_string(bank) + " at word " + std::to_string(probed[3 * bank + 1]) +
                       " for depth 127, expected " + std::to_string(top[bank]);
        if (!(status & kMarginRunning)) return "the command at depth 127 is not running";
        if (bool(status & kMarginClamped) != top_clamps) return "clamped flag wrong at depth 127";

        bench.write(kCommand, kStop);
        if (!bench.settle_writes()) return "stop never reached the word clock";
        if (bench.trims() != trained) return "the probe stayed after the host's stop";
        status = bench.read(kMarginStatusRegister);
        if (status & (kMarginRunning | kMarginDone)) return "status " + std::to_string(status) + " after the stop";
        bench.run_words(kPhaseSettleCycles / 4 * (kSettings + 2));
        if (bench.top().pi_setting != setting) return "the setting did not return after the stop";

        bool bottom_clamps = false;
        probed_centres(trained, -128, &bottom_clamps);
        MarginRun run = run_margin(bench, -128, kCaseMarginWords);
        std::printf("margin_clamp: depth +127 %s, depth -128 %s, mask 0x%04X\n", top_clamps ? "clamped" : "in range",
                    bottom_clamps ? "clamped" : "in range", unsigned(run.mask));
        if (std::string problem = check_margin(run, setting, trained, -128, kCaseMarginWords); !problem.empty())
            return "depth -128: " + problem;
        if (!top_clamps && !bottom_clamps) return "no centre code lies off the middle, so nothing clamped";
        if (bench.trims() != trained) return "a probe is left on the trims";
        return wake_as_trained(bench, "margin_clamp");
    }

    // A margin command in locked traffic
    std::string margin_refused_traffic(Bench& bench) {
        auto trims = bench.trims();
        if (bench.top().step != kDoneStep) return "the link is not in locked traffic";
        std::uint32_t status = run_refused(bench);
        if (!(status & kMarginRefused) || (status & kMarginRunning))
            return "status " + std::to_string(status) + " after a command in locked traffic";
        bench.run_words(256);
        if (bench.top().step != kDoneStep || bench.trims() != trims) return "the command disturbed the link";
        if (std::uint32_t errors = bench.read(kErrors)) return std::to_string(errors) + " errors in traffic";
        return "";
    }

    // Cold training with a margin command sent during its eye search must come to the
    // same point at the same word clock as the first cold training
    std::string margin_refused_training(Bench& fresh, const Outcome& trained) {
        long start = fresh.word_clocks();
        fresh.write(kCommand, kTrain);
        fresh.run_words(kTrainingTimeout, [&] { return fresh.top().step == kEyeStep; });
        if (fresh.top().step != kEyeStep) return "training never reached the eye search";
        std::uint32_t status = run_refused(fresh);
        if (!(status & kMarginRefused) || (status & kMarginRunning))
            return "status " + std::to_string(status) + " after a command during training";
        Training result = run_to_done(fresh, start, kTrainingTimeout + kMarginWords);
        if (!result.done) return "training never finished after the refused command";
        Outcome outcome = read_outcome(fresh);
        std::printf("margin_refused_training: training done after %ld word clocks, %ld without the command\n",
                    result.word_clocks, training_word_clocks_);
        if (result.word_clocks != training_word_clocks_) return "training took another time";
        if (outcome.trims != trained.trims || outcome.ctle_code != trained.ctle_code ||
            outcome.setting != trained.setting)
            return "training came to another point";
        return "";
    }

    static std::uint32_t run_refused(Bench& bench) {
        bench.write(kMarginDepthRegister, 8);
        bench.write(kCommand, kMargin);
        if (!bench.settle_writes()) throw std::runtime_error("margin command never reached the word clock");
        return bench.read(kMarginStatusRegister);
    }

    // Clock loss partway through a scan takes the probe away while the receive clocks
    // are still stopped, and the command ends without done once they run again
    std::string margin_clock_loss(Bench& bench) {
        if (!bench.top().done) return "the link is not trained";
        auto trained = bench.trims();
        int setting = bench.top().pi_setting;
        if (std::string stopped = stop_link(bench); !stopped.empty()) return stopped;

        bench.write(kMarginDepthRegister, 8);
        bench.write(kMarginWordsRegister, int(kCaseMarginWords / kMarginWordUnit));
        bench.clear_judged();
        bench.write(kCommand, kMargin);
        bench.run_words(kCaseMarginWords * 64, [&] { return bench.judged().size() >= 2 * kCaseMarginWords; });
        if (bench.judged().size() < 2 * kCaseMarginWords) return "the scan judged no second step";
        if (bench.trims() == trained) return "no probe on the trims during the scan";

        bench.stop_clock();
        bench.run_reference_cycles(2 * kWindowCycles + 64);
        bool lost = bench.read_byte(kStatus, 0) & kClockLostBit;
        bool probe_stayed = bench.trims() != trained;
        bench.start_clock();
        if (!lost) return "clock_lost clear with every clock stopped";
        if (probe_stayed) return "the probe stayed with the clocks stopped";

        bench.run_words(kPhaseSettleCycles / 4 * (kSettings + 2));
        std::uint32_t status = bench.read(kMarginStatusRegister);
        std::printf("margin_clock_loss: clocks stopped after %zu judged words, status 0x%X after the restart\n",
                    bench.judged().size(), unsigned(status));
        if (status & (kMarginRunning | kMarginDone)) return "status " + std::to_string(status) + " after the restart";
        if (bench.trims() != trained) return "a probe is left on the trims after the restart";
        if (bench.top().pi_setting != setting) return "the setting did not return to the trained point";
        return wake_as_trained(bench, "margin_clock_loss");
    }

    // Reset partway through a scan takes the probe away at once and leaves every code
    // at its reset word
    std::string margin_reset(Bench& bench) {
        if (!bench.top().done) return "the link is not trained";
        auto trained = bench.trims();
        if (std::string stopped = stop_link(bench); !stopped.empty()) return stopped;

        bench.write(kMarginDepthRegister, 8);
        bench.write(kMarginWordsRegister, int(kCaseMarginWords / kMarginWordUnit));
        bench.clear_judged();
        bench.write(kCommand, kMargin);
        bench.run_words(kCaseMarginWords * 64, [&] { return bench.judged().size() >= 3 * kCaseMarginWords; });
        if (bench.judged().size() < 3 * kCaseMarginWords) return "the scan judged no third step";
        if (bench.trims() == trained) return "no probe on the trims during the scan";

        bench.set_reset(true);
        std::array<int, swetra::kSlicers> reset_words{};
        for (int s = 0; s < swetra::kSlicers; ++s) reset_words[s] = kResetTrims[s % 3];
        if (bench.trims() != reset_words) return "trims off their reset words as reset asserts";

        // Reset moves the setting to 0 at once, which the model takes only from its start
        bench.renew_lane();
        bench.run_edges(400);
        bench.set_reset(false);
        bench.run_words(64);
        std::printf("margin_reset: reset after %zu judged words\n", bench.judged().size());

        if (bench.trims() != reset_words) return "trims off their reset words after reset";
        for (int s = 0; s < swetra::kSlicers; ++s)
            if (int(bench.read(kTrimFirst + s)) != reset_words[s]) return "register of " + slicer_name(s) + " differs";
        if (std::uint32_t status = bench.read(kMarginStatusRegister)) return "margin status " + std::to_string(status);
        if (std::uint32_t mask = bench.read(kMarginMaskRegister)) return "margin mask " + std::to_string(mask);
        if (bench.top().step != kIdleStep || bench.top().pi_setting != 0) return "the logic did not come out of reset";
        return "";
    }

    // Stick each ck pin at a setting in each quadrant, with clk_ref near 1 GHz to keep
    // the case short, then check that no phase is flagged with clk_ref locked to them
    std::string phase_watch(Bench& bench) {
        bench.set_reference_half(kFastClkRefHalf);
        for (int quadrant = 0; quadrant < 4; ++quadrant) {
            int setting = quadrant * kWeights + kWeights / 2;
            if (!walk_to(bench, setting)) return "setting write never reached the word clock";
            if (bench.top().pi_setting != setting) return "setting stopped at " + std::to_string(bench.top().pi_setting);
            for (int pin = 0; pin < 4; ++pin) {
                std::string at = "pin " + std::to_string(pin) + " at setting " + std::to_string(setting) + ": ";
                // Phases (pin - quadrant) and (pin - quadrant - 1) mix the stuck pin, and
                // clk2g divides phase 0
                int expected = 1 << circular(pin - quadrant, 4) | 1 << circular(pin - quadrant - 1, 4);
                if (expected & 1) expected |= kClk2gStopped;
                bench.stick_pins(1 << pin);
                if ((0xF & ~bench.running_phases()) != (expected & 0xF)) return at + "the bench stopped other phases";
                bench.run_reference_cycles(2 * kWindowCycles + 64);
                bool lost = bench.read_byte(kStatus, 0) & kClockLostBit;
                int clocks = bench.read_byte(kStatus, kClocksByte);
                std::printf("phase_watch: %sclock flags 0x%02X, expected 0x%02X\n", at.c_str(), clocks, expected);
                if (!lost) return at + "clock_lost clear";
                if (clocks != expected) return at + "clock flags " + std::to_string(clocks);

                bench.stick_pins(0);
                bench.run_reference_cycles(kRecoveryCycles);
                if (bench.read_byte(kStatus, 0) & kClockLostBit) return at + "clock_lost still set after release";
                if (int left = bench.read_byte(kStatus, kClocksByte)) return at + "flags " + std::to_string(left) + " left";
            }
        }

        // Sampled directly, a toggle at a whole multiple of clk_ref would look steady
        bench.set_reference_half(kLockedClkRefHalf);
        bench.run_reference_cycles(2 * kWindowCycles + 64);
        int clocks = bench.read_byte(kStatus, kClocksByte);
        bool lost = bench.read_byte(kStatus, 0) & kClockLostBit;
        bench.set_reference_half(kClkRefHalf);
        std::printf("phase_watch: clock flags 0x%02X with clk_ref at a quarter of the toggles' rate\n", clocks);
        if (lost || clocks) return "a running clock flagged with clk_ref at a quarter of the toggles' rate";
        return "";
    }

    std::string out_of_range(int slicer, double offset_mv) {
        swetra::Parameters parameters = setup_.parameters;
        parameters.set(offset_name(slicer), offset_mv);
        Bench bench(parameters, setup_.channel, setup_.step_s);

        Training result = train(bench, kTrainingTimeout + kMarginWords);
        if (result.done) return "done came after " + std::to_string(result.word_clocks) + " word clocks";
        std::uint32_t status = bench.read(kStatus);
        std::uint32_t flags = bench.read(kRangeFlags);
        if (!(status & kTimeoutBit)) return "time-out flag not set";
        if (flags != (1u << slicer)) return "range flags " + std::to_string(flags) + ", expected " + std::to_string(1u << slicer);
        if (status & kDoneBit) return "status shows done";
        return "";
    }

    const Setup& setup_;
    long training_word_clocks_ = -1;
    double centre_ = -1.0;
    int failures_ = 0;
    int cases_ = 0;
};

int train_mode(const Setup& setup, const std::string& trace, bool fixed_phase) {
    Bench bench(setup.parameters, setup.channel, setup.step_s);
    if (!trace.empty()) bench.open_trace(trace);

    // Turn the eye search off, and walk to the parameters' code and setting
    if (fixed_phase) {
        int code = int(setup.parameters.get("ctle_code"));
        int setting = int(setup.parameters.get("pi_setting"));
        std::printf("train: eye search off, ctle_code %d, pi_setting %d\n", code, setting);
        bench.write(kEye, 0);
        bench.write(kCtleCode, code);
        if (!walk_to(bench, setting)) throw std::runtime_error("register writes never reached the word clock");
        if (bench.top().pi_setting != setting || bench.top().ctle_code != code)
            throw std::runtime_error("the slice did not reach the written code and setting");
    }

    Training cold = train(bench, kTrainingTimeout + kMarginWords);
    if (cold.done) figure("train_word_clocks", cold.word_clocks);
    else std::printf("train_word_clocks = inf\n");
    figure("train_done", cold.done);

    // Eye search: the code and setting chosen, and the passing run of every code
    Outcome outcome = read_outcome(bench);
    if (fixed_phase) outcome.ctle_code = int(bench.read(kCtleCode));
    figure("eye_word_clocks", bench.eye_words());
    figure("train_ctle_code", outcome.ctle_code);
    figure("train_phase", outcome.setting);
    for (int code = 0; code < swetra::kCodes; ++code)
        figure("eye_run_code" + std::to_string(code), outcome.runs[code]);
    figure("eye_timeout", outcome.eye_timeout);
    figure("setting_jumps", bench.setting_jumps());

    // Errors over a clean run after done, counted from done by the checker
    long errors = -1;
    if (cold.done) {
        bench.run_words(kCleanWords);
        errors = bench.read(kErrors);
    }

    // Idle line, then wake with the retained codes
    Training woken;
    if (cold.done) {
        bench.set_sending(false);
        bench.run_words(kIdleWords);
        bench.set_sending(true);
        woken = wake(bench, kWakeTimeout + kMarginWords);
    }
    if (woken.done) figure("wake_word_clocks", woken.word_clocks);
    else std::printf("wake_word_clocks = inf\n");
    figure("wake_done", woken.done);

    bench.run_reference_cycles(32);
    for (int s = 0; s < swetra::kSlicers; ++s) figure("trim_" + slicer_name(s), long(bench.read(kTrimFirst + s)));
    figure("ctle_code", long(bench.read(kCtleCode)));

    std::uint32_t status = bench.read(kStatus);
    std::uint32_t range = bench.read(kRangeFlags);
    std::uint32_t ends = bench.read(kEndFlags);
    figure("done", (status & kDoneBit) != 0);
    figure("timeout", (status & kTimeoutBit) != 0);
    figure("clock_lost", (status & kClockLostBit) != 0);
    for (int s = 0; s < swetra::kSlicers; ++s) figure("range_" + slicer_name(s), (range >> s) & 1);
    for (int s = 0; s < swetra::kSlicers; ++s) figure("end_" + slicer_name(s), (ends >> s) & 1);
    if (errors >= 0) figure("errors_after_done", errors);
    else std::printf("errors_after_done = inf\n");
    return 0;
}

// Cold training as in train mode, then a margin command at every depth from depth_max
// trim words above the trained centre codes to as many below, words a step
int scan_mode(const Setup& setup, long words, int depth_max) {
    if (std::string problem = check_msb_errors(); !problem.empty())
        throw std::runtime_error("msb error count: " + problem);
    std::printf("msb error count: known words counted right\n");

    Bench bench(setup.parameters, setup.channel, setup.step_s);
    std::printf("training: cold, with the eye search\n");
    std::fflush(stdout);
    Training cold = train(bench, kTrainingTimeout + kMarginWords);
    if (!cold.done) throw std::runtime_error("training never finished, so there is no trained point to scan");
    Outcome outcome = read_outcome(bench);
    std::printf("training: done after %ld word clocks at CTLE code %d, setting %d\n", cold.word_clocks,
                outcome.ctle_code, outcome.setting);

    bench.write(kCommand, kStop);
    if (!bench.settle_writes()) throw std::runtime_error("stop never reached the word clock");
    bench.run_words(4);
    if (bench.top().step != kIdleStep) throw std::runtime_error("the link did not stop");

    for (int depth = depth_max; depth >= -depth_max; --depth) {
        MarginRun run = run_margin(bench, depth, words);
        for (std::size_t n = 0; n < run.steps.size(); ++n) {
            const MarginStep& step = run.steps[n];
            std::printf("scan depth=%d step=%d setting=%d words=%ld msb_errors=%ld pass=%d\n", depth,
                        circular(step.setting - outcome.setting, kSettings), step.setting, step.words, step.errors,
                        int((run.mask >> n) & 1));
        }
        std::printf("scan_mask depth=%d mask=0x%04X\n", depth, unsigned(run.mask));
        std::fflush(stdout);
        std::string problem = check_margin(run, outcome.setting, outcome.trims, depth, words);
        if (!problem.empty()) throw std::runtime_error("margin command at depth " + std::to_string(depth) + ": " + problem);
        if (bench.trims() != outcome.trims || bench.top().pi_setting != outcome.setting)
            throw std::runtime_error("the margin command at depth " + std::to_string(depth) +
                                     " did not leave the trained point as it was");
    }

    bench.run_reference_cycles(32);
    std::array<int, swetra::kSlicers> kept{};
    for (int s = 0; s < swetra::kSlicers; ++s) kept[s] = int(bench.read(kTrimFirst + s));
    if (kept != outcome.trims || int(bench.read(kCtleCode)) != outcome.ctle_code)
        throw std::runtime_error("the codes after the scan differ from the trained ones");

    figure("scan_words", words);
    figure("scan_depth_max", depth_max);
    figure("train_word_clocks", cold.word_clocks);
    figure("train_ctle_code", outcome.ctle_code);
    figure("train_phase", outcome.setting);
    for (int s = 0; s < swetra::kSlicers; ++s) figure("trim_" + slicer_name(s), kept[s]);
    return 0;
}

// Offset calibration alone, with the codes that it leaves
int calibrate_mode(const Setup& setup) {
    Bench bench(setup.parameters, setup.channel, setup.step_s);

    // Zero the outer threshold, which calibration adds only after its last vote, and the
    // eye search's probe, which it adds from the first word of the search, so the codes on
    // the trim bus as the step ends are the calibrated ones
    bench.write(kOuter, 0);
    bench.write(kEye, kEyeSearchBit);
    bench.write(kCtleCode, int(setup.parameters.get("ctle_code")));
    if (!bench.settle_writes()) throw std::runtime_error("register writes never reached the word clock");
    if (bench.read(kOuter) != 0) throw std::runtime_error("outer threshold reads back nonzero");
    if ((bench.read(kEye) >> kProbeShift) & 7) throw std::runtime_error("eye search probe reads back nonzero");

    // Train until the calibration step ends, to lock or to its time-out
    long start = bench.word_clocks();
    bench.write(kCommand, kTrain);
    bool started = false;
    bench.run_words(kCalTimeout + kMarginWords, [&] {
        started = started || bench.top().step == kCalStep;
        return started && bench.top().step != kCalStep;
    });
    bool ended = started && bench.top().step == kEyeStep;
    auto words = bench.trims();
    if (ended) figure("cal_word_clocks", bench.word_clocks() - start);
    else std::printf("cal_word_clocks = inf\n");
    figure("cal_done", ended);
    for (int s = 0; s < swetra::kSlicers; ++s) figure("cal_trim_" + slicer_name(s), words[s]);

    // Thresholds of the model's slicers at those codes, its prediction of the residuals
    swetra::Slicers model(setup.parameters);
    model.set_trims(words);
    for (int s = 0; s < swetra::kSlicers; ++s)
        std::printf("model_threshold_%s = %.6f\n", slicer_name(s).c_str(), model.threshold_mv(s));

    bench.run_reference_cycles(32);
    std::uint32_t status = bench.read(kStatus);
    std::uint32_t range = bench.read(kRangeFlags);
    figure("timeout", (status & kTimeoutBit) != 0);
    for (int s = 0; s < swetra::kSlicers; ++s) figure("range_" + slicer_name(s), (range >> s) & 1);
    return 0;
}

long whole_number(const std::string& key, const std::string& value) {
    std::size_t used = 0;
    long number = 0;
    try {
        number = std::stol(value, &used);
    } catch (const std::exception&) {
        used = 0;
    }
    if (used == 0 || used != value.size()) throw std::invalid_argument(key + " needs a whole number, not " + value);
    return number;
}

Options parse(int argc, char** argv) {
    Options options;
    for (int i = 1; i < argc; ++i) {
        std::string key = argv[i];
        if (key == "--fixed-phase") {
            options.fixed_phase = true;
            continue;
        }
        if (i + 1 >= argc) throw std::invalid_argument("option " + key + " needs a value");
        std::string value = argv[++i];
        if (key == "--params") options.params = value;
        else if (key == "--channel") options.channel = value;
        else if (key == "--mode") options.mode = value;
        else if (key == "--trace") options.trace = value;
        else if (key == "--words") options.words = whole_number(key, value);
        else if (key == "--depth-max") options.depth_max = whole_number(key, value);
        else throw std::invalid_argument("unknown option " + key);
    }
    if (options.params.empty() || options.channel.empty())
        throw std::invalid_argument("--params and --channel are both needed");
    if (options.mode != "cases" && options.mode != "train" && options.mode != "calibrate" && options.mode != "scan")
        throw std::invalid_argument("--mode must be cases, train, calibrate or scan");
    if ((options.mode == "scan") != (options.words != 0))
        throw std::invalid_argument("--words goes with --mode scan, and scan needs it");
    if (options.mode == "scan" && (options.words < kMarginWordUnit || options.words > 256 * kMarginWordUnit ||
                                   options.words % kMarginWordUnit != 0))
        throw std::invalid_argument("--words must be a multiple of 16 from 16 to 4096");
    if (options.depth_max < 1 || options.depth_max > 127)
        throw std::invalid_argument("--depth-max must be from 1 to 127 trim words");
    if (!options.trace.empty() && options.mode != "train")
        throw std::invalid_argument("--trace goes with --mode train");
    if (options.fixed_phase && options.mode != "train")
        throw std::invalid_argument("--fixed-phase goes with --mode train");
    return options;
}

}  // namespace

int main(int argc, char** argv) {
    try {
        Options options = parse(argc, argv);
        Setup setup;
        setup.parameters = swetra::Parameters::load(options.params);
        setup.channel = swetra::read_impulse(options.channel, &setup.step_s);
        if (setup.channel.empty()) throw std::invalid_argument("channel " + options.channel + " is empty");

        // Failed cases are a figure of the run, so only a bench error gives a nonzero exit
        if (options.mode == "cases") {
            Cases(setup).run();
            return 0;
        }
        if (options.mode == "calibrate") return calibrate_mode(setup);
        if (options.mode == "scan") return scan_mode(setup, options.words, int(options.depth_max));
        return train_mode(setup, options.trace, options.fixed_phase);
    } catch (const std::exception& error) {
        std::fprintf(stderr, "logic_bench: %s\n", error.what());
        return 2;
    }
}
