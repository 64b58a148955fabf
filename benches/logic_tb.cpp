#include <algorithm>
#include <cstdarg>
#include <cstdint>
#include <cstdio>
#include <fstream>
#include <memory>
#include <sstream>
#include <string>
#include <vector>

#include "Vconversion_control.h"
#include "verilated.h"

namespace {

const uint64_t PERIOD = 50000;  // ps
const uint64_t NEVER = UINT64_MAX;
const long WINDOW = 200;
const long COUNT_MAX = 65535;
const long HOLD = 4;
const long START_TIMEOUT = 64;

struct Case {
    std::string tag;
    std::string current;
    long start = 0;
    long reset = -1;
    uint64_t width = 0;
    long pulses = 0;
    long cycles = 0;
    int half = 0;
    int no_pulse = 0;
    std::vector<uint64_t> rises;
};

bool read_cases(const char* path, std::vector<Case>& cases) {
    std::ifstream file(path);
    std::string line;
    while (std::getline(file, line)) {
        std::istringstream fields(line);
        Case one;
        size_t count = 0;
        if (!(fields >> one.tag >> one.current >> one.start >> one.reset >> one.width >> one.pulses >> one.cycles
              >> one.half >> one.no_pulse >> count))
            return false;
        one.rises.resize(count);
        for (auto& rise : one.rises)
            if (!(fields >> rise)) return false;
        std::string extra;
        if (fields >> extra) return false;
        cases.push_back(one);
    }
    return file.eof() && !cases.empty();
}

class Bench {
public:
    explicit Bench(VerilatedContext* context) : dut(new Vconversion_control(context)) {
        dut->clk = 0;
        dut->rst_n = 0;
        dut->start = 0;
        dut->pulse = 0;
        settle();
        remember();
    }

    int failures = 0;
    long checks = 0;
    long aborted = 0;

    void run(const std::vector<Case>& cases) {
        current = &cases.front();
        release_after(3, cases.front().start);
        for (size_t index = 0; index < cases.size(); ++index) {
            number = index;
            current = &cases[index];
            following = index + 1 < cases.size() ? &cases[index + 1] : nullptr;
            convert();
        }
    }

private:
    std::unique_ptr<Vconversion_control> dut;
    uint64_t now = 0;
    long edge = 0;
    size_t number = 0;
    const Case* current = nullptr;
    const Case* following = nullptr;

    // natural pulses of the running conversion, as (time, level)
    std::vector<std::pair<uint64_t, bool>> events;
    size_t next = 0;
    bool natural = false;

    // scheduled inputs
    uint64_t reset_time = NEVER;
    long start_edge = -1;
    long release_edge = -1;
    long next_start = 0;

    // seen at rising edges
    long frc_high = 0;
    long frc_high_at_int = 0;
    long int_rise = -1, int_fall = -1, frc_fall = -1, done_rise = -1;
    bool reset_seen = false;
    bool half_seen = false;
    bool last_int = false, last_frc = false, last_done = false;

    void fail(const char* format, ...) {
        va_list arguments;
        va_start(arguments, format);
        std::printf("conversion %zu (%s, %s nA): ", number, current->tag.c_str(), current->current.c_str());
        std::vprintf(format, arguments);
        std::printf("\n");
        va_end(arguments);
        ++failures;
    }

    // pulse = frc OR the natural pulses
    void settle() {
        dut->eval();
        bool level = dut->frc || natural;
        if (dut->pulse != level) {
            dut->pulse = level;
            dut->eval();
        }
    }

    void remember() {
        last_int = dut->int_window;
        last_frc = dut->frc;
        last_done = dut->done;
    }

    // pulse edges at the same time as a clock edge go first, as in model.counts
    void advance(uint64_t time) {
        for (;;) {
            uint64_t pulse_time = next < events.size() ? events[next].first : NEVER;
            if (std::min(pulse_time, reset_time) > time) break;
            if (pulse_time <= reset_time) {
                now = pulse_time;
                natural = events[next++].second;
                settle();
            } else {
                now = reset_time;
                reset_time = NEVER;
                assert_reset();
            }
        }
        now = time;
    }

    void assert_reset() {
        dut->rst_n = 0;
        dut->start = 0;
        start_edge = -1;
        events.clear();
        next = 0;
        natural = false;
        settle();
        reset_seen = true;
        if (!dut->frc || dut->done || dut->int_window || dut->no_pulse || dut->half_cycle || dut->count_pulses
            || dut->count_cycles)
            fail("outputs not at reset right after rst_n fell: frc %d done %d int_window %d no_pulse %d "
                 "half_cycle %d count_pulses %d count_cycles %d", dut->frc, dut->done, dut->int_window,
                 dut->no_pulse, dut->half_cycle, dut->count_pulses, dut->count_cycles);
        remember();
    }

    void observe() {
        if (dut->int_window && !last_int) {
            int_rise = edge;
            frc_high_at_int = frc_high;
        }
        if (!dut->int_window && last_int) int_fall = edge;
        if (dut->done && !last_done) done_rise = edge;
        if (dut->half_cycle && !dut->done && !half_seen) {
            fail("half_cycle high without done at edge %ld", edge);
            half_seen = true;
        }

        // the natural pulses end when frc rises, and a new train starts when it falls
        if (dut->frc != last_frc) {
            events.clear();
            next = 0;
            natural = false;
        }
        if (!dut->frc && last_frc) {
            frc_fall = edge;
            for (uint64_t rise : current->rises) {
                events.emplace_back(edge * PERIOD + rise, true);
                events.emplace_back(edge * PERIOD + rise + current->width, false);
            }
            if (current->reset >= 0)
                reset_time = edge * PERIOD + current->reset;
            else if (following)
                start_edge = edge + WINDOW + current->cycles + following->start;
        }
        remember();
    }

    // start and rst_n change at the falling clock edge
    void cycle() {
        advance((edge + 1) * PERIOD);
        bool frc_before = dut->frc;
        dut->clk = 1;
        settle();
        ++edge;
        frc_high = frc_before ? frc_high + 1 : 0;
        observe();

        advance(edge * PERIOD + PERIOD / 2);
        if (edge == start_edge) dut->start = 1;
        if (edge == start_edge + 2) dut->start = 0;
        if (edge == release_edge) {
            dut->rst_n = 1;
            start_edge = edge + 1 + next_start;
        }
        dut->clk = 0;
        settle();
    }

    void release_after(long cycles, long start) {
        release_edge = edge + cycles;
        next_start = std::max(start, 0L);
        while (edge < release_edge) cycle();
    }

    void recover() {
        reset_seen = false;
        reset_time = now + PERIOD / 4;
        while (!reset_seen) cycle();
        release_after(3, following ? following->start : 0);
    }

    void convert() {
        int_rise = int_fall = frc_fall = done_rise = -1;
        reset_seen = false;
        half_seen = false;

        long deadline = start_edge + START_TIMEOUT;
        while (int_rise < 0 && edge < deadline) cycle();
        if (int_rise < 0) {
            fail("start not taken");
            ++aborted;
            return recover();
        }
        if (frc_high_at_int < HOLD)
            fail("INT rose after frc had been high for %ld cycles", frc_high_at_int);

        while (frc_fall < 0 && edge < int_rise + 8) cycle();
        if (frc_fall < 0) {
            fail("frc did not fall");
            ++aborted;
            return recover();
        }
        if (frc_fall != int_rise + 1) fail("frc fell %ld cycles after INT rose", frc_fall - int_rise);
        if (dut->done) fail("done high in the window");

        if (current->reset >= 0) {
            while (!reset_seen) cycle();
            return release_after(3, following ? following->start : 0);
        }

        while (int_fall < 0 && edge < int_rise + WINDOW + 8) cycle();
        if (int_fall - int_rise != WINDOW) fail("INT lasted %ld cycles", int_fall - int_rise);

        while (done_rise < 0 && edge < frc_fall + WINDOW + COUNT_MAX + 8) cycle();
        if (done_rise < 0) {
            fail("no done");
            ++aborted;
            return recover();
        }
        ++checks;
        if (dut->count_pulses != current->pulses)
            fail("count_pulses %d, model %ld", dut->count_pulses, current->pulses);
        if (dut->count_cycles != current->cycles)
            fail("count_cycles %d, model %ld", dut->count_cycles, current->cycles);
        if (dut->half_cycle != current->half) fail("half_cycle %d, model %d", dut->half_cycle, current->half);
        if (dut->no_pulse != current->no_pulse) fail("no_pulse %d, model %d", dut->no_pulse, current->no_pulse);
        if (done_rise != frc_fall + WINDOW + current->cycles)
            fail("done rose %ld cycles after frc fell, model %ld", done_rise - frc_fall, WINDOW + current->cycles);
        if (!dut->frc) fail("frc low with done");
    }
};

}  // namespace

int main(int argc, char** argv) {
    std::vector<Case> cases;
    if (argc != 2 || !read_cases(argv[1], cases)) {
        std::fprintf(stderr, "logic_tb: cannot read the cases in %s\n", argc == 2 ? argv[1] : "(none given)");
        return 2;
    }
    auto context = std::make_unique<VerilatedContext>();
    Bench bench(context.get());
    bench.run(cases);

    long scheduled = std::count_if(cases.begin(), cases.end(), [](const Case& one) { return one.reset < 0; });
    std::printf("failures = %d\nchecks = %ld\n", bench.failures, bench.checks);
    if (bench.checks + bench.aborted < scheduled) {
        std::fprintf(stderr, "logic_tb: %ld of %ld conversions finished\n", bench.checks, scheduled);
        return 1;
    }
    return 0;
}
