// Verilator harness: rx_logic trains and checks a slice model through its register port
#include <cstdio>
#include <cstring>
#include <deque>
#include <fstream>
#include <iostream>
#include <memory>
#include <string>
#include <vector>

#include "Vlogic_bench.h"
#include "slice_model.h"
#include "verilated.h"

namespace {

constexpr int REG_CONTROL = 0;
constexpr int REG_CTLE = 1;
constexpr int REG_CODES = 2;
constexpr int REG_STATUS = 3;
constexpr int REG_BITS = 4;
constexpr int REG_ERRORS = 5;
constexpr int REG_TERM = 6;
constexpr int STATE_MISSION = 7;
constexpr uint32_t START = 1;
constexpr uint32_t PRBS31 = 2;
constexpr uint32_t CLEAR = 4;
// The slice decides DECISION_LAG words behind the transmitter, which leaves a word of look-ahead for h-1,
// and uses each code CODE_LAG words after it leaves the logic.
constexpr size_t DECISION_LAG = 2;
constexpr size_t CODE_LAG = 3;
const char* FLAG_NAMES[4] = {"trim_d", "trim_e", "tap", "thr"};

struct Failure : std::runtime_error {
    using std::runtime_error::runtime_error;
};

int signed_code(uint32_t bus) { return (bus & 0x20) ? -int(bus & 0x1f) : int(bus & 0x1f); }

struct Options {
    std::string slice;
    std::string trace;
    uint64_t seed = 1;
    int ctle = -1;
    long train_words = 40000;
    long prbs7_bits = 0;
    int retrain = -1;
    long prbs31_bits = 0;
    int inject = 0;
    bool burst = false;
    bool silent_after_cal = false;
    Stuck rcal_stuck = Stuck::none;
    long term_override = -1;
    long generator_bits = 0;
};

class Bench {
  public:
    Bench(const Slice* slice, uint64_t seed, bool silent_after_cal = false, Stuck rcal_stuck = Stuck::none)
        : context_(new VerilatedContext),
          top_(new Vlogic_bench(context_.get())),
          slice_(slice),
          silent_after_cal_(silent_after_cal),
          rcal_stuck_(rcal_stuck) {
        if (slice_) model_.reset(new SliceModel(*slice_, seed));
        // We give rst_n a falling edge, so the asynchronous resets act before any clock.
        top_->ck625 = 1;
        top_->rst_n = 1;
        top_->eval();
        top_->rst_n = 0;
        top_->eval();
        for (size_t i = 0; i < CODE_LAG; ++i) pending_.push_back(Codes{});
    }
    ~Bench() { top_->final(); }

    // one word, in two halves
    void step() {
        SliceModel::Word word;
        const Codes& codes = pending_.front();
        top_->rcal_hi = model_ ? model_->rcal_hi(codes, rcal_stuck_) : 0;
        if (model_ && words_ >= DECISION_LAG) {
            const size_t first = (words_ - DECISION_LAG) * 32;
            // silent far end after cal
            cal_been_ = cal_been_ || codes.cal;
            silent_ = silent_ || (silent_after_cal_ && cal_been_ && !codes.cal);
            word = model_->decide(sent_, first, codes, silent_);
            if (counting_) count_channel(word.data, first);
        }
        pending_.pop_front();

        top_->rxd = word.data & 0xffff;
        top_->err = word.err_first;
        top_->eval();
        top_->ck625 = 0;
        top_->eval();
        top_->rxd = word.data >> 16;
        top_->err = word.err_second;
        top_->eval();
        top_->ck625 = 1;
        top_->eval();
        top_->reg_write = 0;

        transmit();
        pending_.push_back(outputs());
        if (trace_ && tracing_) trace_row();
        ++words_;
    }

    void run(long words) {
        for (long i = 0; i < words; ++i) step();
    }

    void reset() {
        top_->rst_n = 0;
        run(4);
        top_->rst_n = 1;
        run(4);
    }

    void write(int address, uint32_t value) {
        top_->reg_address = address;
        top_->reg_write_data = value;
        top_->reg_write = 1;
        step();
    }

    uint32_t read(int address) {
        top_->reg_address = address;
        step();
        return top_->reg_read_data;
    }

    Codes outputs() const {
        Codes codes;
        codes.ctle = top_->ctle;
        codes.tap = signed_code(top_->tap);
        codes.thr = signed_code(top_->thr);
        codes.trim_d = signed_code(top_->trim_d);
        codes.trim_e = signed_code(top_->trim_e);
        codes.cal = top_->cal;
        codes.rterm = top_->rterm;
        codes.gain = top_->gain;
        codes.chop = top_->chop;
        codes.rcal_en = top_->rcal_en;
        return codes;
    }

    // training to mission
    long train(int ctle, long limit, const char* prefix) {
        write(REG_CTLE, uint32_t(ctle));
        return retrain(START | (prbs31_ ? PRBS31 : 0), REG_CONTROL, limit, prefix);
    }

    long retrain(uint32_t value, int address, long limit, const char* prefix) {
        tracing_ = true;
        const uint64_t begin = words_;
        bool cal_seen = false;
        write(address, value);
        while (top_->state != STATE_MISSION) {
            if (long(words_ - begin) > limit)
                throw Failure(std::string(prefix) + "the sequencer did not reach mission in " + std::to_string(limit) +
                              " words (state " + std::to_string(int(top_->state)) + ")");
            cal_seen = cal_seen || top_->cal;
            step();
        }
        const long taken = long(words_ - begin);
        run(8);
        tracing_ = false;
        report_codes(prefix);
        std::printf("%swords_to_mission = %ld\n%scal_seen = %d\n", prefix, taken, prefix, int(cal_seen));
        return taken;
    }

    // readback against the pins
    void report_codes(const char* prefix) {
        const uint32_t codes = read(REG_CODES);
        const uint32_t status = read(REG_STATUS);
        const uint32_t ctle = read(REG_CTLE);
        const uint32_t term = read(REG_TERM);
        const Codes pins = outputs();
        const int tap = signed_code(codes & 0x3f), thr = signed_code((codes >> 8) & 0x3f);
        const int trim_d = signed_code((codes >> 16) & 0x3f), trim_e = signed_code((codes >> 24) & 0x3f);
        const int rterm = term & 0xf, gain = (term >> 8) & 1, flag_rterm = (term >> 12) & 1;
        if (tap != pins.tap || thr != pins.thr || trim_d != pins.trim_d || trim_e != pins.trim_e ||
            int(ctle) != pins.ctle || ((status >> 8) & 0xf) != top_->flags || (status & 0xf) != top_->state)
            throw Failure("the register block reads back other codes or flags than the pins carry");
        if (rterm != pins.rterm || gain != int(pins.gain) || flag_rterm != top_->rterm_flag)
            throw Failure("the TERM register reads back another rterm, gain or flag than the pins carry");
        std::printf("%sctle_code = %u\n%stap_code = %d\n%sthr_code = %d\n%strim_d_code = %d\n%strim_e_code = %d\n",
                    prefix, ctle, prefix, tap, prefix, thr, prefix, trim_d, prefix, trim_e);
        std::printf("%srterm_code = %d\n%sgain_code = %d\n%sflag_rterm = %d\n", prefix, rterm, prefix, gain, prefix,
                    flag_rterm);
        int raised = 0;
        for (int i = 0; i < 4; ++i) {
            const int flag = (status >> (8 + i)) & 1;
            raised += flag;
            std::printf("%sflag_%s = %d\n", prefix, FLAG_NAMES[i], flag);
        }
        std::printf("%stimeouts = %d\n", prefix, raised);
    }

    // PRBS check in mission
    void check(bool prbs31, long bits, int inject, const char* name) {
        prbs31_ = prbs31;
        top_->tx_prbs31 = prbs31;
        write(REG_CONTROL, (prbs31 ? PRBS31 : 0) | CLEAR);
        // lock answers a clock later
        step();
        long waited = 1;
        while (!top_->lock && waited < 4000) {
            step();
            ++waited;
        }
        std::printf("%s_lock = %d\n%s_lock_words = %ld\n", name, int(top_->lock), name, waited);
        if (!top_->lock) return;

        channel_errors_ = 0;
        counting_ = true;
        plan_injections(inject);
        top_->reg_address = REG_BITS;
        long words = 0;
        const long limit = bits / 32 + 4000;
        bool lost = false;
        while (top_->reg_read_data < uint64_t(bits) && words < limit) {
            step();
            lost = lost || !top_->lock;
            ++words;
        }
        run(4);
        counting_ = false;
        injections_.clear();
        const uint32_t counted = read(REG_BITS);
        const uint32_t errors = read(REG_ERRORS);
        std::printf("%s_bits = %u\n%s_errors = %u\n%s_channel_errors = %lu\n%s_lock_lost = %d\n", name, counted, name,
                    errors, name, (unsigned long)channel_errors_, name, int(lost));
        if (inject) std::printf("%s_injected_errors = %d\n", name, injected_);
    }

    // burst of inverted words
    void burst(const char* name) {
        top_->reg_address = REG_ERRORS;
        run(2);
        const uint32_t before = top_->reg_read_data;
        invert_words_ = 8;
        bool lost = false;
        long words = 0;
        while (words < 64) {
            step();
            lost = lost || !top_->lock;
            ++words;
        }
        long relock = 0;
        while (!top_->lock && relock < 4000) {
            step();
            ++relock;
        }
        run(2);
        const uint32_t after_relock = top_->reg_read_data;
        run(1024);
        const uint32_t later = top_->reg_read_data;
        std::printf("%s_lock_lost = %d\n%s_relock = %d\n%s_relock_words = %ld\n%s_errors_counted = %u\n"
                    "%s_errors_after_relock = %u\n",
                    name, int(lost), name, int(top_->lock), name, relock, name, after_relock - before, name,
                    later - after_relock);
    }

    // transmitter against its recurrence
    void generator_check(long bits) {
        for (int prbs31 = 0; prbs31 < 2; ++prbs31) {
            top_->tx_prbs31 = prbs31;
            top_->rst_n = 1;
            top_->eval();
            top_->rst_n = 0;
            top_->eval();
            top_->rst_n = 1;
            top_->eval();
            std::vector<int> reference(31, 1);
            const int a = prbs31 ? 28 : 6, b = prbs31 ? 31 : 7;
            long mismatches = 0, ones = 0, longest_zeros = 0, zeros = 0;
            for (long n = 0; n < bits; n += 32) {
                const uint32_t word = top_->tx_word;
                for (int bit = 0; bit < 32; ++bit) {
                    const size_t at = reference.size();
                    reference.push_back(reference[at - a] ^ reference[at - b]);
                    const int sent = (word >> bit) & 1;
                    mismatches += sent != reference.back();
                    ones += sent;
                    zeros = sent ? 0 : zeros + 1;
                    longest_zeros = std::max(longest_zeros, zeros);
                }
                top_->ck625 = 0;
                top_->eval();
                top_->ck625 = 1;
                top_->eval();
            }
            const char* name = prbs31 ? "prbs31" : "prbs7";
            std::printf("generator_%s_mismatches = %ld\ngenerator_%s_ones = %ld\ngenerator_%s_longest_zeros = %ld\n",
                        name, mismatches, name, ones, name, longest_zeros);
            if (!prbs31) {
                // shortest period after the seed
                long period = 0;
                for (long p = 1; p <= 200 && !period; ++p) {
                    bool repeats = true;
                    for (size_t n = 31; n + p < reference.size() && n < 31 + 1000; ++n)
                        if (reference[n] != reference[n + p]) {
                            repeats = false;
                            break;
                        }
                    if (repeats) period = p;
                }
                std::printf("generator_prbs7_period = %ld\n", period);
            }
        }
    }

    void open_trace(const std::string& path, const std::string& slice, uint64_t seed) {
        trace_.reset(new std::ofstream(path));
        if (!*trace_) throw Failure("cannot write " + path);
        *trace_ << "# slice " << slice << " seed " << seed << "\n"
                << "word,state,cal,ctle,tap,thr,trim_d,trim_e,flags\n";
    }

    // TERM override and release
    void override_term(uint32_t value) {
        const Codes before = outputs();
        write(REG_TERM, value);
        run(2);
        const Codes forced = outputs();
        const uint32_t term = read(REG_TERM);
        write(REG_TERM, 0);
        run(2);
        const Codes after = outputs();
        std::printf("override_rterm_code = %d\noverride_gain_code = %d\noverride_read = %u\n"
                    "override_released = %d\n", forced.rterm, int(forced.gain), term,
                    int(after.rterm == before.rterm && after.gain == before.gain));
    }

    uint64_t words() const { return words_; }

  private:
    void transmit() {
        uint32_t word = top_->tx_word;
        if (invert_words_ > 0) {
            word = ~word;
            --invert_words_;
        }
        const size_t base = sent_.size();
        for (int bit = 0; bit < 32; ++bit) {
            int value = (word >> bit) & 1;
            if (next_injection_ < injections_.size() && injections_[next_injection_] == base + bit) {
                value ^= 1;
                ++injected_;
                ++next_injection_;
            }
            sent_.push_back(int8_t(value ? 1 : -1));
        }
    }

    // errors at known bits
    void plan_injections(int count) {
        injected_ = 0;
        next_injection_ = 0;
        injections_.clear();
        for (int k = 0; int(injections_.size()) < count; ++k) {
            const size_t word = sent_.size() / 32 + 50 + size_t(k) * 250;
            const size_t first = word * 32 + (k * 7) % 32;
            injections_.push_back(first);
            if (k % 10 == 3 && int(injections_.size()) < count)
                injections_.push_back(word * 32 + ((k * 7) % 32 + 16) % 32);
            if (injections_.back() < first) std::swap(injections_.back(), injections_[injections_.size() - 2]);
        }
    }

    // the slice's own errors
    void count_channel(uint32_t data, size_t first) {
        for (int bit = 0; bit < 32; ++bit) channel_errors_ += (((data >> bit) & 1) ? 1 : -1) != sent_[first + bit];
    }

    void trace_row() {
        const Codes codes = outputs();
        *trace_ << words_ << "," << int(top_->state) << "," << int(codes.cal) << "," << codes.ctle << "," << codes.tap
                << "," << codes.thr << "," << codes.trim_d << "," << codes.trim_e << "," << int(top_->flags) << "\n";
    }

    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vlogic_bench> top_;
    const Slice* slice_;
    std::unique_ptr<SliceModel> model_;
    std::deque<Codes> pending_;
    std::vector<int8_t> sent_;
    std::vector<size_t> injections_;
    size_t next_injection_ = 0;
    std::unique_ptr<std::ofstream> trace_;
    uint64_t words_ = 0;
    uint64_t channel_errors_ = 0;
    int injected_ = 0;
    int invert_words_ = 0;
    bool counting_ = false;
    bool tracing_ = false;
    bool prbs31_ = false;
    bool silent_after_cal_ = false;
    Stuck rcal_stuck_ = Stuck::none;
    bool cal_been_ = false;
    bool silent_ = false;
};

void usage() {
    std::fprintf(stderr,
                 "usage: Vlogic_bench --slice FILE [--seed N] [--trace CSV] [--ctle CODE] [--train-words N]\n"
                 "                    [--prbs7-bits N] [--retrain CODE] [--prbs31-bits N] [--inject N] [--burst]\n"
                 "                    [--silent-after-cal] [--rcal-stuck high|low] [--term-override VALUE]\n"
                 "       Vlogic_bench --generator-check BITS\n");
}

Options parse(int argc, char** argv) {
    Options options;
    for (int i = 1; i < argc; ++i) {
        const std::string name = argv[i];
        auto value = [&]() -> std::string {
            if (i + 1 >= argc) throw Failure(name + " needs a value");
            return argv[++i];
        };
        auto integer = [&]() {
            const std::string text = value();
            long number;
            if (!parse_integer(text, number)) throw Failure(name + ": '" + text + "' is not an integer");
            return number;
        };
        if (name == "--slice") options.slice = value();
        else if (name == "--trace") options.trace = value();
        else if (name == "--seed") options.seed = uint64_t(integer());
        else if (name == "--ctle") options.ctle = int(integer());
        else if (name == "--train-words") options.train_words = integer();
        else if (name == "--prbs7-bits") options.prbs7_bits = integer();
        else if (name == "--retrain") options.retrain = int(integer());
        else if (name == "--prbs31-bits") options.prbs31_bits = integer();
        else if (name == "--inject") options.inject = int(integer());
        else if (name == "--burst") options.burst = true;
        else if (name == "--silent-after-cal") options.silent_after_cal = true;
        else if (name == "--rcal-stuck") {
            const std::string level = value();
            if (level != "high" && level != "low") throw Failure("--rcal-stuck takes high or low, not " + level);
            options.rcal_stuck = level == "high" ? Stuck::high : Stuck::low;
        } else if (name == "--term-override") options.term_override = integer();
        else if (name == "--generator-check") options.generator_bits = integer();
        else throw Failure("unknown option " + name);
    }
    return options;
}

}  // namespace

int main(int argc, char** argv) {
    Verilated::commandArgs(argc, argv);
    try {
        const Options options = parse(argc, argv);
        if (options.generator_bits > 0) {
            Bench bench(nullptr, options.seed);
            bench.generator_check(options.generator_bits);
            return 0;
        }
        if (options.slice.empty()) {
            usage();
            return 2;
        }
        const Slice slice = read_slice(options.slice);
        const int ctle = options.ctle >= 0 ? options.ctle : slice.mission_ctle;
        if (ctle >= CODES || (options.retrain >= CODES)) throw Failure("a CTLE code is 0..15");
        std::printf("slice = %s\ncorner = %s\nseed = %lu\n", slice.path.c_str(), slice.corner.c_str(),
                    (unsigned long)options.seed);

        Bench bench(&slice, options.seed, options.silent_after_cal, options.rcal_stuck);
        if (!options.trace.empty()) bench.open_trace(options.trace, slice.path, options.seed);
        bench.reset();
        bench.train(ctle, options.train_words, "");
        if (options.prbs7_bits > 0) bench.check(false, options.prbs7_bits, 0, "prbs7");
        if (options.retrain >= 0) {
            bench.retrain(uint32_t(options.retrain), REG_CTLE, options.train_words, "retrain_");
            bench.check(false, options.prbs7_bits > 0 ? options.prbs7_bits : 32768, 0, "retrain_prbs7");
        }
        if (options.prbs31_bits > 0) bench.check(true, options.prbs31_bits, options.inject, "prbs31");
        if (options.burst) bench.burst("burst");
        if (options.term_override >= 0) bench.override_term(uint32_t(options.term_override));
        std::printf("words_simulated = %lu\n", (unsigned long)bench.words());
    } catch (const SliceError& error) {
        std::fprintf(stderr, "error: %s\n", error.what());
        return 2;
    } catch (const Failure& error) {
        std::fprintf(stderr, "error: %s\n", error.what());
        return 3;
    }
    return 0;
}
