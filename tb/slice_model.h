// Slice file reader and the slice's decision model for the logic harness
#pragma once

#include <array>
#include <cerrno>
#include <cmath>
#include <cstdint>
#include <cstdlib>
#include <fstream>
#include <random>
#include <set>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

constexpr int ERR_INDEX = 12;
constexpr int CODES = 16;
constexpr int TABLE = 63;  // signed codes -31..+31
constexpr int RTERM_CODES = 16;

struct SliceError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct Slice {
    std::string path;
    std::string corner;
    double ui_ps = 0;
    int err_index = 0;
    int mission_ctle = 0;
    double phase_ps = 0;
    int cursor_first = 0;
    std::vector<std::vector<double>> cursors_mv;        // [ctle code][k - cursor_first]
    std::vector<std::vector<double>> cursors_gain1_mv;  // the same with the gain step on
    double tap_fraction_toggle = 0;
    double tap_fraction_repeat = 0;
    double noise_mv = 0;
    double noise_gain1_mv = 0;
    double offset_d_mv = 0;
    double offset_e_mv = 0;
    double tia_offset_mv = 0;
    double tia_offset_gain1_mv = 0;
    double memory_d_mv = 0;
    double memory_e_mv = 0;
    std::array<double, TABLE> tap_mv{};
    std::array<double, TABLE> thr_mv{};
    std::array<double, TABLE> trim_d_mv{};
    std::array<double, TABLE> trim_e_mv{};
    std::array<double, RTERM_CODES> rcal_mv{};  // replica less reference, positive above the target
    double rcal_offset_mv = 0;
    double rcal_noise_mv = 0;
};

inline bool parse_number(const std::string& text, double& value) {
    const char* start = text.c_str();
    char* end = nullptr;
    errno = 0;
    value = std::strtod(start, &end);
    return end != start && *end == '\0' && errno == 0 && std::isfinite(value);
}

inline bool parse_integer(const std::string& text, long& value) {
    const char* start = text.c_str();
    char* end = nullptr;
    errno = 0;
    value = std::strtol(start, &end, 10);
    return end != start && *end == '\0' && errno == 0;
}

// slice file reader
inline Slice read_slice(const std::string& path) {
    std::ifstream file(path);
    if (!file) throw SliceError("slice file " + path + ": cannot open");
    Slice slice;
    slice.path = path;
    slice.cursors_mv.assign(CODES, {});
    slice.cursors_gain1_mv.assign(CODES, {});

    const std::set<std::string> keys = {"corner", "ui_ps", "err_index", "mission_ctle", "phase_ps",
                                        "cursor_first", "tap_fraction_toggle", "tap_fraction_repeat",
                                        "noise_mv", "noise_gain1_mv", "offset_d_mv", "offset_e_mv",
                                        "tia_offset_mv", "tia_offset_gain1_mv", "memory_d_mv", "memory_e_mv",
                                        "tap_mv", "thr_mv", "trim_d_mv", "trim_e_mv", "rcal_mv",
                                        "rcal_offset_mv", "rcal_noise_mv"};
    std::set<std::string> seen;
    std::set<int> codes_seen;
    std::set<int> gain1_codes_seen;
    size_t cursor_count = 0;
    bool headed = false;
    std::string line;
    int number = 0;

    auto fail = [&](const std::string& why) {
        throw SliceError("slice file " + path + " line " + std::to_string(number) + ": " + why);
    };
    auto real = [&](const std::string& key, const std::string& text) {
        double value;
        if (!parse_number(text, value)) fail(key + ": '" + text + "' is not a number");
        return value;
    };
    auto integer = [&](const std::string& key, const std::string& text) {
        long value;
        if (!parse_integer(text, value)) fail(key + ": '" + text + "' is not an integer");
        return value;
    };

    while (std::getline(file, line)) {
        ++number;
        std::istringstream fields(line);
        std::vector<std::string> words;
        for (std::string word; fields >> word;) words.push_back(word);
        if (words.empty() || words[0][0] == '#') continue;

        // version line
        if (!headed) {
            if (words.size() != 2 || words[0] != "anolat_slice" || words[1] != "3")
                fail("the first line must be 'anolat_slice 3'");
            headed = true;
            continue;
        }

        const std::string key = words[0];
        const std::vector<std::string> values(words.begin() + 1, words.end());
        if (key == "cursors_mv" || key == "cursors_gain1_mv") {
            const bool gain1 = key == "cursors_gain1_mv";
            if (values.size() < 2) fail(key + " needs a code and its cursors");
            long code = integer(key, values[0]);
            if (code < 0 || code >= CODES) fail(key + ": code " + values[0] + " is not 0..15");
            if (!(gain1 ? gain1_codes_seen : codes_seen).insert(int(code)).second)
                fail(key + ": code " + values[0] + " given twice");
            // one cursor count, both keys
            if (cursor_count == 0) cursor_count = values.size() - 1;
            if (values.size() - 1 != cursor_count)
                fail(key + ": " + std::to_string(values.size() - 1) + " cursors where the first line had " +
                     std::to_string(cursor_count));
            auto& row = (gain1 ? slice.cursors_gain1_mv : slice.cursors_mv)[code];
            for (size_t i = 1; i < values.size(); ++i) row.push_back(real(key, values[i]));
            continue;
        }
        if (!keys.count(key)) fail("unknown key '" + key + "'");
        if (!seen.insert(key).second) fail(key + " given twice");

        // DAC curves
        if (key == "tap_mv" || key == "thr_mv" || key == "trim_d_mv" || key == "trim_e_mv") {
            if (values.size() != TABLE)
                fail(key + ": " + std::to_string(values.size()) + " values, not " + std::to_string(TABLE));
            auto& table = key == "tap_mv" ? slice.tap_mv : key == "thr_mv" ? slice.thr_mv
                        : key == "trim_d_mv" ? slice.trim_d_mv : slice.trim_e_mv;
            for (int i = 0; i < TABLE; ++i) table[i] = real(key, values[i]);
            continue;
        }
        if (key == "rcal_mv") {
            if (values.size() != RTERM_CODES)
                fail(key + ": " + std::to_string(values.size()) + " values, not " + std::to_string(RTERM_CODES));
            for (int i = 0; i < RTERM_CODES; ++i) slice.rcal_mv[i] = real(key, values[i]);
            continue;
        }
        if (values.size() != 1) fail(key + ": one value expected, " + std::to_string(values.size()) + " given");
        const std::string& value = values[0];
        if (key == "corner") {
            slice.corner = value;
        } else if (key == "err_index") {
            slice.err_index = int(integer(key, value));
            if (slice.err_index != ERR_INDEX)
                fail("err_index " + value + ": the logic pairs err with word bit " + std::to_string(ERR_INDEX));
        } else if (key == "mission_ctle") {
            slice.mission_ctle = int(integer(key, value));
            if (slice.mission_ctle < 0 || slice.mission_ctle >= CODES) fail("mission_ctle " + value + " is not 0..15");
        } else if (key == "cursor_first") {
            slice.cursor_first = int(integer(key, value));
            if (slice.cursor_first > 0) fail("cursor_first " + value + " leaves out h0");
        } else {
            double number_value = real(key, value);
            if (key == "ui_ps") slice.ui_ps = number_value;
            else if (key == "phase_ps") slice.phase_ps = number_value;
            else if (key == "tap_fraction_toggle") slice.tap_fraction_toggle = number_value;
            else if (key == "tap_fraction_repeat") slice.tap_fraction_repeat = number_value;
            else if (key == "noise_mv") slice.noise_mv = number_value;
            else if (key == "noise_gain1_mv") slice.noise_gain1_mv = number_value;
            else if (key == "offset_d_mv") slice.offset_d_mv = number_value;
            else if (key == "offset_e_mv") slice.offset_e_mv = number_value;
            else if (key == "memory_d_mv") slice.memory_d_mv = number_value;
            else if (key == "memory_e_mv") slice.memory_e_mv = number_value;
            else if (key == "tia_offset_gain1_mv") slice.tia_offset_gain1_mv = number_value;
            else if (key == "rcal_offset_mv") slice.rcal_offset_mv = number_value;
            else if (key == "rcal_noise_mv") slice.rcal_noise_mv = number_value;
            else slice.tia_offset_mv = number_value;
            const bool positive = key == "ui_ps" || key.rfind("tap_fraction", 0) == 0;
            const bool not_negative = key == "noise_mv" || key == "noise_gain1_mv" || key == "rcal_noise_mv" ||
                                      key.rfind("memory", 0) == 0;
            if ((positive && number_value <= 0) || (not_negative && number_value < 0))
                fail(key + " " + value + " is out of range");
        }
    }

    // end-of-file checks
    ++number;
    if (!headed) fail("no 'anolat_slice 3' line (end of file)");
    for (const auto& key : keys)
        if (!seen.count(key)) fail("missing key " + key + " (end of file)");
    for (int code = 0; code < CODES; ++code) {
        if (!codes_seen.count(code)) fail("no cursors_mv line for code " + std::to_string(code) + " (end of file)");
        if (!gain1_codes_seen.count(code))
            fail("no cursors_gain1_mv line for code " + std::to_string(code) + " (end of file)");
    }
    if (slice.cursor_first + int(cursor_count) - 1 < 8) fail("cursors_mv lines end before h8 (end of file)");
    return slice;
}

struct Codes {
    int ctle = 0;
    int tap = 0;
    int thr = 0;
    int trim_d = 0;
    int trim_e = 0;
    bool cal = false;
    int rterm = 8;
    bool gain = false;
    bool chop = false;
    bool rcal_en = false;
};

enum class Stuck { none, high, low };

// We draw Gaussian samples by Marsaglia's polar method on mt19937_64, because the standard fixes that
// engine's sequence and leaves std::normal_distribution's open.
class Gaussian {
  public:
    explicit Gaussian(uint64_t seed) : random_(seed) {}

    double operator()() {
        if (spare_ready_) {
            spare_ready_ = false;
            return spare_;
        }
        double u, v, s;
        do {
            u = 2.0 * uniform() - 1.0;
            v = 2.0 * uniform() - 1.0;
            s = u * u + v * v;
        } while (s >= 1.0 || s == 0.0);
        const double scale = std::sqrt(-2.0 * std::log(s) / s);
        spare_ = v * scale;
        spare_ready_ = true;
        return u * scale;
    }

  private:
    double uniform() { return double(random_() >> 11) * 0x1.0p-53; }

    std::mt19937_64 random_;
    bool spare_ready_ = false;
    double spare_ = 0.0;
};

// Decisions of one word with the slice's equations, bit n from the symbols s (+-1) sent:
//   x(n)  = sum over k of h_k(ctle, gain) s(n-k), or 0 while cal = 1 or the far end is silent
//   f(n)  = tap_fraction_toggle if p(n) != p(n-1), else tap_fraction_repeat
//   Td(n) = offset_d + tia (cal = 0 only) + trim_d_mv[trim_d] + f(n) tap_mv[tap] p(n)
//           - memory_d/2 p(n) (cal = 1 only)
//   Te(n) = offset_e + tia (cal = 0 only) + trim_e_mv[trim_e] + thr_mv[thr] + f(n) tap_mv[tap] p(n)
//           - memory_e/2 q(n) (cal = 1 only)
//   d(n)  = x(n) + noise > Td(n),  e(n) = x(n) + noise > Te(n),  p(n) = 2 d(n-1) - 1,  q(n) = 2 e(n-1) - 1
// with independent Gaussian noise for every latch and decision. With its input shorted each latch holds
// its last decision over its memory band, where the band was measured; in mission the tap's shares
// stand for the latch's dependence on its last decision. Both latches decide on every bit. With the gain
// step on, the gain-1 cursors, TIA offset and noise stand in for the others.
// The termination's comparator decides once a word while rcal_en is high, and holds its decision otherwise:
//   rcal_hi = (chop ? -rcal_mv[rterm] : rcal_mv[rterm]) + rcal_offset + noise > 0
class SliceModel {
  public:
    // The comparator draws from its own generator, so the latches' noise does not depend on it.
    SliceModel(const Slice& slice, uint64_t seed) : slice_(slice), normal_(seed), comparator_noise_(~seed) {}

    struct Word {
        uint32_t data = 0;
        bool err_first = false;   // e of bit ERR_INDEX, held with the first half
        bool err_second = false;  // e of bit ERR_INDEX + 16, held with the second half
    };

    // symbols: the whole stream sent so far; first: the word's first bit, with one cursor's look-ahead
    Word decide(const std::vector<int8_t>& symbols, size_t first, const Codes& codes, bool silent = false) {
        Word word;
        const auto& h = (codes.gain ? slice_.cursors_gain1_mv : slice_.cursors_mv)[codes.ctle];
        const double noise = codes.gain ? slice_.noise_gain1_mv : slice_.noise_mv;
        const double tia = codes.gain ? slice_.tia_offset_gain1_mv : slice_.tia_offset_mv;
        const double shared = codes.cal ? 0.0 : tia;
        const double half_d = codes.cal ? slice_.memory_d_mv / 2 : 0.0;
        const double half_e = codes.cal ? slice_.memory_e_mv / 2 : 0.0;
        const double tap = slice_.tap_mv[codes.tap + 31];
        const double data_threshold = slice_.offset_d_mv + shared + slice_.trim_d_mv[codes.trim_d + 31];
        const double error_threshold = slice_.offset_e_mv + shared + slice_.trim_e_mv[codes.trim_e + 31] +
                                       slice_.thr_mv[codes.thr + 31];
        for (int bit = 0; bit < 32; ++bit) {
            const long n = long(first) + bit;
            double x = 0.0;
            if (!codes.cal && !silent) {
                for (size_t i = 0; i < h.size(); ++i) {
                    const long at = n - (slice_.cursor_first + long(i));
                    if (at >= 0 && at < long(symbols.size())) x += h[i] * symbols[at];
                }
            }
            const double p = last_ ? 1.0 : -1.0;
            const double q = last_error_ ? 1.0 : -1.0;
            const double share = last_ != before_last_ ? slice_.tap_fraction_toggle : slice_.tap_fraction_repeat;
            const double feedback = share * tap * p;
            const bool d = x + noise * normal_() > data_threshold + feedback - half_d * p;
            const bool e = x + noise * normal_() > error_threshold + feedback - half_e * q;
            if (bit == ERR_INDEX) word.err_first = e;
            if (bit == ERR_INDEX + 16) word.err_second = e;
            if (d) word.data |= 1u << bit;
            before_last_ = last_;
            last_ = d;
            last_error_ = e;
        }
        return word;
    }

    bool rcal_hi(const Codes& codes, Stuck stuck) {
        if (stuck != Stuck::none) return stuck == Stuck::high;
        if (!codes.rcal_en) return last_rcal_;
        const double replica = slice_.rcal_mv[codes.rterm];
        last_rcal_ = (codes.chop ? -replica : replica) + slice_.rcal_offset_mv +
                         slice_.rcal_noise_mv * comparator_noise_() >
                     0.0;
        return last_rcal_;
    }

  private:
    const Slice& slice_;
    Gaussian normal_;
    Gaussian comparator_noise_;
    bool last_ = false;
    bool before_last_ = false;
    bool last_error_ = false;
    bool last_rcal_ = false;
};
