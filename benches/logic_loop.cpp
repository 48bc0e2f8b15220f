// dll_ctrl closed around a behavioural model of the analog block
#include "Vdll_ctrl.h"
#include "verilated.h"

#include <algorithm>
#include <cmath>
#include <cstdint>
#include <cstdio>
#include <deque>
#include <functional>
#include <memory>
#include <random>
#include <string>

namespace {

// replica trim at tt from the trim bench: 207 ps longer at code 63 and
// 233 ps shorter at code 0 than at code 32, about 7 ps a code
const double trim_up_ps = 207.0;
const double trim_down_ps = 233.0;

double trim_offset_ps(int code) {
    if (code >= 32) {
        return trim_up_ps * (code - 32) / 31.0;
    }
    return trim_down_ps * (code - 32) / 32.0;
}

double code_step_ps(int code) {
    return code >= 32 ? trim_up_ps / 31.0 : trim_down_ps / 32.0;
}

// register map
const int reg_ctrl = 0;
const int reg_status = 1;
const int reg_trim = 2;
const int reg_fuse = 3;
const int ctrl_relock = 0x01;
const int ctrl_lol_clear = 0x02;
const int ctrl_calibrate = 0x04;

// one reference cycle of the loop: reset controller, selector, line, detector,
// lock monitor and skew sampler
struct Analog {
    double period_ps = 3333.0;
    double duty = 0.5;
    double d0_ps = 950.0;
    double dmax_ps = 2800.0;
    double guard_ps = 115.0;
    double gain = 0.03;
    double static_ps = 0.0;
    double skew_ps = 0.0;
    double window_low_ps = -45.0;
    double window_high_ps = 58.0;
    double drift_ps = 0.0;
    double jitter_ps = 4.0;

    bool held = true;
    int hold_count = 16;
    bool lsel = false;
    double delay = 0.0;
    double target = 0.0;
    bool inwin = false;
    bool early = false;
    std::mt19937 random{20261221};

    double lower(int code) const { return d0_ps + trim_offset_ps(code) + drift_ps; }
    double upper(int code) const { return dmax_ps + trim_offset_ps(code) + drift_ps; }
    double error() const { return delay - target; }

    // DOUT against CLKP, positive when late and earlier with a longer replica
    double skew(int code) const { return skew_ps - trim_offset_ps(code) + error() - static_ps; }

    void cycle(bool rstn, int code) {
        if (!rstn || held) {
            inwin = false;
            early = false;
            if (!rstn) {
                held = true;
                hold_count = 16;
                lsel = false;
                delay = lower(code);
                return;
            }
            if (--hold_count > 0) {
                return;
            }

            // released in the clock's low phase, the first edges pick the loop
            held = false;
            double low_time = period_ps * (1.0 - duty);
            lsel = lower(code) + guard_ps < low_time;
            target = lsel ? low_time : period_ps;
            delay = lower(code);
        } else {
            delay -= gain * (error() - static_ps);
            delay = std::min(std::max(delay, lower(code)), upper(code));
        }
        inwin = error() > window_low_ps && error() < window_high_ps;
        std::uniform_real_distribution<double> spread(-jitter_ps, jitter_ps);
        early = skew(code) + spread(random) < 0.0;
    }

    // missing-clock detection or VBP outside its window
    void reset() {
        held = true;
        hold_count = 16;
        inwin = false;
    }
};

struct Transfer {
    bool write = false;
    int address = 0;
    int data = 0;
    bool done = false;
    int read_data = -1;
};

class Bench {
public:
    Analog analog;
    std::unique_ptr<Vdll_ctrl> dut;
    int failures = 0;
    int checks = 0;
    int cases = 0;

    int64_t now = 0;
    int64_t host_period = 10000;
    int64_t next_input = 0;
    int64_t next_host = 0;
    int64_t input_count = 0;
    bool clock_running = true;

    int restarts = 0;
    int releases = 0;
    int64_t first_release = -1;
    int trim_at_release = -1;
    int64_t trim_changed = 0;
    int64_t trim_steady_at_release = -1;
    int64_t first_locked = -1;
    int64_t first_inwin = -1;
    int samples_missed = 0;
    int longest_miss = 0;
    bool locked_fell = false;
    bool lol_rose = false;
    int last_trim = -1;
    bool last_rstn = false;
    bool last_locked = false;
    bool last_lol = false;

    std::deque<Transfer*> host_queue;
    Transfer* transfer = nullptr;

    std::string case_name;
    int case_failures = 0;

    void check(bool ok, const std::string& what) {
        ++checks;
        if (!ok) {
            ++failures;
            ++case_failures;
            std::printf("FAIL %s: %s (at %.3f us)\n", case_name.c_str(), what.c_str(), now * 1e-6);
        }
    }

    void start(const std::string& name, double period_ps) {
        case_name = name;
        case_failures = 0;
        ++cases;
        analog = Analog();
        analog.period_ps = period_ps;
        dut.reset(new Vdll_ctrl);
        now = 0;
        next_input = 1000;
        next_host = 1730;
        input_count = 0;
        clock_running = true;
        restarts = 0;
        releases = 0;
        first_release = -1;
        trim_at_release = -1;
        trim_changed = 0;
        trim_steady_at_release = -1;
        first_locked = -1;
        first_inwin = -1;
        samples_missed = 0;
        longest_miss = 0;
        last_trim = -1;
        last_rstn = false;
        last_locked = false;
        last_lol = false;
        host_queue.clear();
        transfer = nullptr;
        clear_events();

        dut->RST_N = 0;
        dut->CLK = 0;
        dut->HCLK = 0;
        dut->EN = 1;
        dut->CAL_START = 0;
        dut->FUSE_TRIM = 0;
        dut->FUSE_VALID = 0;
        dut->INWIN = 0;
        dut->EARLY = 0;
        dut->LSEL = 0;
        dut->IRESET = 1;
        dut->HREQ = 0;
        dut->HWE = 0;
        dut->HADDR = 0;
        dut->HWDATA = 0;
        dut->eval();
    }

    void finish() {
        std::printf("case %s: %s\n", case_name.c_str(), case_failures ? "failed" : "passed");
        dut->final();
        dut.reset();
    }

    void clear_events() {
        locked_fell = false;
        lol_rose = false;
    }

    int64_t clk_period() const { return 4 * static_cast<int64_t>(analog.period_ps); }

    void watch() {
        bool rstn = dut->DLL_RSTN;
        if (last_rstn && !rstn) {
            ++restarts;
        }
        if (!last_rstn && rstn) {
            ++releases;
            if (first_release < 0) {
                first_release = now;
                trim_at_release = dut->TRIM;
                trim_steady_at_release = now - trim_changed;
            }
        }
        if (dut->TRIM != last_trim) {
            last_trim = dut->TRIM;
            trim_changed = now;
        }
        if (last_locked && !dut->LOCKED) {
            locked_fell = true;
        }
        if (dut->LOCKED && first_locked < 0) {
            first_locked = now;
        }
        if (dut->LOL && !last_lol) {
            lol_rose = true;
        }
        last_rstn = rstn;
        last_locked = dut->LOCKED;
        last_lol = dut->LOL;
    }

    // one rising edge of the input clock, with the divider running from RST_N alone
    void input_edge() {
        int phase = static_cast<int>(input_count % 4);
        ++input_count;
        if (phase == 0 || phase == 2) {
            dut->CLK = phase == 0;
            dut->eval();
            watch();
        }
        if (phase == 0) {
            if (analog.inwin) {
                samples_missed = 0;
            } else if (dut->LOCKED || samples_missed) {
                ++samples_missed;
                longest_miss = std::max(longest_miss, samples_missed);
            }
        }

        analog.cycle(dut->DLL_RSTN, dut->TRIM);
        dut->INWIN = analog.inwin;
        dut->EARLY = analog.early;
        dut->LSEL = analog.lsel;
        dut->IRESET = analog.held;
        dut->eval();
        watch();
        if (analog.inwin && first_inwin < 0) {
            first_inwin = now;
        }
    }

    void host_edge() {
        dut->HCLK = !dut->HCLK;
        dut->eval();
        watch();
        if (!dut->HCLK) {
            return;
        }
        if (transfer && dut->HACK) {
            transfer->read_data = dut->HRDATA;
            transfer->done = true;
            transfer = nullptr;
        }
        if (!transfer && !host_queue.empty()) {
            transfer = host_queue.front();
            host_queue.pop_front();
        }
        dut->HREQ = transfer != nullptr;
        if (transfer) {
            dut->HWE = transfer->write;
            dut->HADDR = transfer->address;
            dut->HWDATA = transfer->data;
        }
        dut->eval();
        watch();
    }

    // run the clocks until a time or until a condition holds
    bool run(int64_t duration, const std::function<bool()>& until = nullptr) {
        int64_t end = now + duration;
        while (true) {
            if (until && until()) {
                return true;
            }
            int64_t next = std::min(clock_running ? next_input : INT64_MAX, next_host);
            if (next > end) {
                break;
            }
            now = next;
            if (clock_running && now == next_input) {
                next_input += static_cast<int64_t>(analog.period_ps);
                input_edge();
            }
            if (now == next_host) {
                next_host += host_period / 2;
                host_edge();
            }
        }
        now = end;
        return until ? until() : true;
    }

    void release_reset() {
        run(200000);
        dut->RST_N = 1;
        dut->eval();
        watch();
    }

    int access(bool write, int address, int data) {
        Transfer t;
        t.write = write;
        t.address = address;
        t.data = data;
        host_queue.push_back(&t);
        bool done = run(2000000, [&] { return t.done; });
        if (!done) {
            host_queue.clear();
            transfer = nullptr;
            dut->HREQ = 0;
        }
        check(done, "register access at address " + std::to_string(address) + " acknowledged");
        return t.read_data;
    }

    int read(int address) { return access(false, address, 0); }
    void write(int address, int data) { access(true, address, data); }

    bool wait_locked(int64_t limit) { return run(limit, [&] { return dut->LOCKED; }); }

    void pulse_cal_start() {
        dut->CAL_START = 1;
        run(4 * clk_period());
        dut->CAL_START = 0;
    }

    // a TRIM write while the search runs must be ignored
    void calibrate(const char* how) {
        int before = restarts;
        int64_t started = now;
        if (std::string(how) == "register") {
            write(reg_ctrl, ctrl_calibrate);
            write(reg_trim, 5);
        } else {
            pulse_cal_start();
        }
        bool done = run(200000000, [&] { return dut->CAL_DONE; });
        check(done, "CAL_DONE within 200 us");
        calibration_us = (now - started) * 1e-6;
        run(4 * clk_period());
        calibration_restarts = restarts - before;
    }

    int calibration_restarts = 0;
    double calibration_us = 0.0;
};

// cases

void startup_fuse_valid(Bench& b) {
    b.start("startup_fuse_valid", 3333.0);
    b.dut->FUSE_TRIM = 45;
    b.dut->FUSE_VALID = 1;
    b.release_reset();
    int64_t released_at = b.now;

    b.check(b.wait_locked(5000000), "LOCKED within 5 us of RST_N");
    b.check(b.trim_at_release == 45, "fuse code 45 in TRIM at the release, read " + std::to_string(b.trim_at_release));
    b.check(b.trim_steady_at_release >= 4 * b.clk_period(), "TRIM steady for 4 CLK cycles before the release");
    double lock_us = (b.first_locked - released_at) * 1e-6;
    std::printf("lock time from RST_N at 300 MHz, fuse code 45: %.3f us\n", lock_us);
    b.check(lock_us <= 1.5, "lock time at most 1.5 us");
    b.check(b.read(reg_fuse) == 0x80 + 45, "FUSE reads valid and code 45");
    b.check(b.read(reg_trim) == 45, "TRIM reads 45");
    int status = b.read(reg_status);
    b.check((status & 0x81) == 0x81, "STATUS shows LOCKED and DLL_RSTN");
    b.check(((status >> 5) & 1) == b.analog.lsel, "STATUS shows LSEL");
    b.check(b.releases == 1 && b.restarts == 0, "one release and no restart");
    b.finish();
}

void startup_fuse_invalid(Bench& b) {
    b.start("startup_fuse_invalid", 3333.0);
    b.dut->FUSE_TRIM = 13;
    b.dut->FUSE_VALID = 0;
    b.release_reset();
    b.check(b.wait_locked(5000000), "LOCKED within 5 us of RST_N");
    b.check(b.trim_at_release == 32, "code 32 in TRIM at the release, read " + std::to_string(b.trim_at_release));
    b.check(b.read(reg_fuse) == 13, "FUSE reads invalid and code 13");
    b.check(b.read(reg_trim) == 32, "TRIM reads 32");
    b.finish();
}

void enable_gates_release(Bench& b) {
    b.start("enable_gates_release", 1667.0);
    b.dut->EN = 0;
    b.release_reset();
    b.run(3000000);
    b.check(!b.dut->DLL_RSTN && b.releases == 0, "DLL_RSTN held low while EN is low");
    b.check(b.dut->TRIM == 32, "code 32 loaded while EN is low");
    b.dut->EN = 1;
    b.check(b.wait_locked(3000000), "LOCKED after EN rises");
    b.check(b.analog.lsel == 0, "loop 1 picked at 600 MHz");
    b.check((b.read(reg_status) & 0x20) == 0, "STATUS shows LSEL low");
    b.finish();
}

void lock_qualification(Bench& b) {
    b.start("lock_qualification", 3333.0);
    b.release_reset();
    b.check(b.wait_locked(5000000), "LOCKED");
    b.check(b.analog.lsel == 1, "loop 2 picked at 300 MHz");
    double cycles = static_cast<double>(b.first_locked - b.first_inwin) / b.clk_period();
    std::printf("CLK cycles from the first in-window edge to LOCKED: %.2f\n", cycles);
    b.check(cycles >= 16.0 && cycles <= 20.0, "LOCKED 16 to 20 CLK cycles after INWIN first rises");
    b.finish();
}

// a 100 ps reference step at the slowest gain with 30 ps of static error
void reference_step(Bench& b) {
    b.start("reference_step", 3333.0);
    b.analog.gain = 0.03;
    b.analog.static_ps = 30.0;
    b.release_reset();
    b.check(b.wait_locked(5000000), "LOCKED");
    b.run(2000000);
    b.clear_events();
    b.longest_miss = 0;
    b.analog.delay += 100.0;
    b.run(3000000);
    std::printf("samples out of the window after the step: %d\n", b.longest_miss);
    b.check(b.longest_miss >= 9, "the step leaves the window for more than 8 samples");
    b.check(!b.locked_fell && b.dut->LOCKED, "LOCKED held through the step");
    b.check(!b.lol_rose && !b.dut->LOL, "no LOL from the step");
    b.finish();
}

// drift past the curve's end: LOL sticks, the loop is not restarted
void loss_of_lock(Bench& b) {
    b.start("loss_of_lock", 3333.0);
    b.release_reset();
    b.check(b.wait_locked(5000000), "LOCKED");
    b.run(1000000);
    int restarts = b.restarts;
    b.analog.drift_ps = 800.0;
    b.check(b.run(3000000, [&] { return b.dut->LOL; }), "LOL after the drift");
    b.check(!b.dut->LOCKED, "LOCKED low with LOL");
    b.analog.drift_ps = 0.0;
    b.check(b.wait_locked(5000000), "LOCKED again once the drift is gone");
    b.run(2000000);
    b.check(b.dut->LOL, "LOL sticky after the loop recovered");
    b.check((b.read(reg_status) & 0x03) == 0x03, "STATUS shows LOCKED and LOL");
    b.write(reg_ctrl, ctrl_lol_clear);
    b.check(!b.dut->LOL, "LOL cleared through CTRL");
    b.check(b.restarts == restarts, "no restart from the loss of lock or its clear");
    b.finish();
}

// the window detector's IRESET with the clock running, between two CLK edges
void ireset_clears_locked(Bench& b) {
    b.start("ireset_clears_locked", 3333.0);
    b.release_reset();
    b.check(b.wait_locked(5000000), "LOCKED");
    b.run(1000000);
    int restarts = b.restarts;
    b.run(b.clk_period(), [&] { return b.dut->CLK == 1; });
    b.analog.reset();
    b.dut->IRESET = 1;
    b.dut->eval();
    b.check(!b.dut->LOCKED, "LOCKED low at once with IRESET");
    b.run(b.clk_period() * 2);
    b.check(!b.dut->LOCKED, "LOCKED held low while IRESET is high");
    b.check(b.wait_locked(5000000), "LOCKED after the new selection");
    b.check(b.dut->LOL, "LOL from an IRESET while locked");
    b.check(b.restarts == restarts, "no restart by the controller");
    b.finish();
}

// input clock stopped: CLK stops with it and IRESET rises about two periods later
void clock_stop(Bench& b) {
    b.start("clock_stop", 3333.0);
    b.release_reset();
    b.check(b.wait_locked(5000000), "LOCKED");
    b.run(1000000);
    int restarts = b.restarts;
    b.clock_running = false;
    b.run(7000);
    b.analog.reset();
    b.dut->IRESET = 1;
    b.dut->eval();
    b.check(!b.dut->LOCKED, "LOCKED low at once with CLK stopped");
    b.run(50000);
    b.clock_running = true;
    b.next_input = b.now + 100;
    b.check(b.wait_locked(5000000), "LOCKED after the clock returns");
    b.check(b.dut->LOL, "LOL from the clock stop");
    b.check(b.restarts == restarts, "no restart by the controller");
    b.finish();
}

void trim_write(Bench& b) {
    b.start("trim_write", 3333.0);
    b.release_reset();
    b.check(b.wait_locked(5000000), "LOCKED");
    b.run(500000);
    int restarts = b.restarts;
    int releases = b.releases;
    b.first_release = -1;
    b.write(reg_trim, 40);
    b.check(b.dut->TRIM == 40, "TRIM output 40 after the write");
    b.check(b.wait_locked(5000000), "LOCKED after the write");
    b.check(b.restarts == restarts + 1 && b.releases == releases + 1, "exactly one restart for the write");
    b.check(b.trim_at_release == 40, "code 40 in TRIM at the release");
    b.check(b.read(reg_trim) == 40, "TRIM reads 40");
    b.write(reg_trim, 0xff);
    b.check(b.read(reg_trim) == 63, "TRIM keeps six bits of a write");
    b.check(b.restarts == restarts + 2, "one more restart for the second write");
    b.finish();
}

void calibration(Bench& b, const char* name, double skew_ps, const char* how) {
    b.start(name, 3333.0);
    b.analog.skew_ps = skew_ps;
    b.release_reset();
    b.check(b.wait_locked(5000000), "LOCKED before calibration");
    b.run(500000);
    b.calibrate(how);
    int code = b.dut->TRIM;
    double residual = b.analog.skew_ps - trim_offset_ps(code);
    std::printf("calibration from %+.0f ps: code %d, residual %+.1f ps, %.2f us\n", skew_ps, code, residual,
                b.calibration_us);
    b.check(!b.dut->CAL_OOR, "CAL_OOR low");
    b.check(std::fabs(residual) <= code_step_ps(code) + 0.01, "residual within one code");
    b.check(b.calibration_restarts == 7, "six trials and the final code each through DLL_RSTN, saw " +
                                             std::to_string(b.calibration_restarts));
    b.check(b.wait_locked(3000000), "LOCKED at the final code");
    b.check((b.read(reg_status) & 0x1c) == 0x04, "STATUS shows CAL_DONE alone");
    b.finish();
}

void out_of_range(Bench& b, const char* name, double skew_ps, int end_code) {
    b.start(name, 3333.0);
    b.analog.skew_ps = skew_ps;
    b.release_reset();
    b.check(b.wait_locked(5000000), "LOCKED before calibration");
    b.run(500000);
    b.calibrate("pin");
    std::printf("calibration from %+.0f ps: code %d, CAL_OOR %d\n", skew_ps, b.dut->TRIM, b.dut->CAL_OOR);
    b.check(b.dut->CAL_OOR, "CAL_OOR set");
    b.check(b.dut->TRIM == end_code, "last locking code " + std::to_string(end_code) + " kept");
    b.check(b.wait_locked(3000000), "LOCKED at the kept code");
    b.finish();
}

// the line cannot reach the target below code 32, so trial 16 never locks
void trial_timeout(Bench& b) {
    b.start("trial_timeout", 3333.0);
    b.analog.skew_ps = -120.0;
    b.analog.dmax_ps = 1720.0;
    b.release_reset();
    b.check(b.wait_locked(5000000), "LOCKED before calibration");
    b.run(500000);
    b.calibrate("pin");
    std::printf("calibration with a trial that never locks: code %d, CAL_OOR %d, %.2f us\n", b.dut->TRIM,
                b.dut->CAL_OOR, b.calibration_us);
    b.check(b.dut->CAL_OOR, "CAL_OOR set by the time-out");
    b.check(b.dut->TRIM == 32, "last locking code 32 restored");
    b.check(b.wait_locked(3000000), "LOCKED at the restored code");
    b.finish();
}

}  // namespace

int main(int argc, char** argv) {
    Verilated::commandArgs(argc, argv);
    Bench b;

    startup_fuse_valid(b);
    startup_fuse_invalid(b);
    enable_gates_release(b);
    lock_qualification(b);
    reference_step(b);
    loss_of_lock(b);
    ireset_clears_locked(b);
    clock_stop(b);
    trim_write(b);
    calibration(b, "calibration_late", 120.0, "pin");
    calibration(b, "calibration_early", -120.0, "register");
    out_of_range(b, "out_of_range_late", 300.0, 63);
    out_of_range(b, "out_of_range_early", -300.0, 0);
    trial_timeout(b);

    std::printf("checks = %d\n", b.checks);
    std::printf("failures = %d\n", b.failures);
    std::printf("cases = %d\n", b.cases);
    return 0;
}
