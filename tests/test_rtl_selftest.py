"""Monitor self-test before the band search and the monitor's judgement in lock."""

import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.params import Params, nominal  # noqa: E402

MODULES = ("sync", "regs", "freq_monitor", "calibrator", "lock_detect", "mash111", "abalun_ctrl")
LIMIT = re.compile(r"parameter logic \[15:0\] (SELF_TEST_LOW|SELF_TEST_HIGH) = 16'd(\d+)")
STEP = re.compile(r"^step (\d+) (\d+) (\d+)$", re.M)
RESULT = re.compile(r"^(result|restart) (.*)$", re.M)
READING = re.compile(r"^reading (\d+) count=(\d+) locked=(\d) slips=(\d+) mon_fail=(\d)$", re.M)

# 4,096-cycle counts a second of oscillator frequency, the self-test's window
COUNTS_PER_HZ = 4096 / 32 / 100e6
SELF_TEST_BAND = 8

# In-lock word whose 16,384-cycle count is exactly 15,000; 15,003 lies exactly 200 ppm above it
WORD = 7_680_000
EXACT = WORD // 512
WORD_HIGHER = 7_756_800

# Calibrator alone, short waits, the self-test answered with +self_test= and the rest from a made-up table
CALIBRATOR_TB = r"""
`timescale 1ns/1ps
module selftest_tb;
    logic        clk = 1'b0, rst_n, start = 1'b0;
    logic        monitor_start, monitor_busy = 1'b0, monitor_done = 1'b0;
    logic [15:0] monitor_count = '0;
    logic        en, cp_en, cp_fast, busy, cal_done, cal_fail, monitor_fail;
    logic [3:0]  band;
    logic [4:0]  trim;
    logic [1:0]  vsel;
    logic [15:0] count_band, count_vlo, count_vhi;
    logic [16:0] dcount;
    integer      first, requests = 0, delay = 0, cycles;

    calibrator #(.BIAS_WAIT(16), .FORCE_WAIT(8), .BAND_WAIT(4)) dut (
        .clk(clk), .rst_n(rst_n), .start(start), .manual(1'b0), .word(24'(4090 * 2048)),
        .manual_band(4'd0), .manual_trim(5'd16),
        .monitor_start(monitor_start), .monitor_busy(monitor_busy),
        .monitor_done(monitor_done), .monitor_count(monitor_count),
        .en(en), .band(band), .trim(trim), .cp_en(cp_en), .cp_fast(cp_fast), .vsel(vsel), .busy(busy),
        .cal_done(cal_done), .cal_fail(cal_fail), .monitor_fail(monitor_fail),
        .count_band(count_band), .count_vlo(count_vlo), .count_vhi(count_vhi), .dcount(dcount)
    );

    always #5 clk = ~clk;

    // Answer the first request of each start with the self-test count
    always @(posedge clk) begin
        monitor_done <= 1'b0;
        if (monitor_start && !monitor_busy) begin
            monitor_busy <= 1'b1;
            delay = 6;
        end else if (monitor_busy) begin
            delay = delay - 1;
            if (delay == 0) begin
                monitor_count <= requests == 0 ? 16'(first) : 16'(4400 - 40 * band + 30 * (vsel - 2));
                $display("step %0d %0d %0d", band, vsel,
                         requests == 0 ? first : 4400 - 40 * band + 30 * (vsel - 2));
                requests = requests + 1;
                monitor_done <= 1'b1;
                monitor_busy <= 1'b0;
            end
        end
    end

    task automatic show(input string label);
        $display("%s band=%0d en=%0d vsel=%0d cp_en=%0d cp_fast=%0d busy=%0d cal_done=%0d cal_fail=%0d monitor_fail=%0d",
                 label, band, en, vsel, cp_en, cp_fast, busy, cal_done, cal_fail, monitor_fail);
    endtask

    initial begin
        if (!$value$plusargs("self_test=%d", first)) begin
            $display("selftest_tb: ERROR needs +self_test=");
            $finish;
        end
        rst_n = 1'b0;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        repeat (2) @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;

        // Run to the end of the sequence, then on for a while
        cycles = 0;
        @(negedge clk);
        while (busy && cycles < 20000) begin
            @(negedge clk);
            cycles = cycles + 1;
        end
        repeat (200) @(negedge clk);
        show("result");

        // Start again, which clears the flags
        requests = 1;
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        @(negedge clk);
        show("restart");
        $finish;
    end
endmodule
"""

# Whole logic closed by hand on an ideal loop: div_clk at the reference, mon_clk at +mon_count edges
# a 16,384-cycle window, with an optional slip of both clocks and a word change with its new count
CTRL_TB = r"""
`timescale 1ns/1fs
module judge_tb;
    localparam real WINDOW_NS = 16384 * 10.0;

    logic        ref_clk = 1'b0, div_clk = 1'b0, mon_clk = 1'b0, rst_n;
    logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    logic [7:0]  paddr = '0;
    logic [31:0] pwdata = '0, prdata;
    logic        pready, pslverr, en, cp_en, cp_fast, locked, cal_done, cal_fail, mon_fail;
    logic [3:0]  band, m;
    logic [4:0]  trim;
    logic [1:0]  vsel;
    integer      word, new_word, window, readings, slip_reading = -1, change_reading = -1, restart_after = -1;
    integer      count = 0, starts = 0, started;
    real         mon_count, new_count, half, origin;
    longint      edge_index;
    logic        slip_div = 1'b0, slip_mon = 1'b0, change = 1'b0, configured = 1'b0;

    abalun_ctrl #(.BIAS_WAIT(256)) dut (
        .ref_clk(ref_clk), .rst_n(rst_n), .div_clk(div_clk), .mon_clk(mon_clk),
        .psel(psel), .penable(penable), .pwrite(pwrite), .paddr(paddr), .pwdata(pwdata),
        .prdata(prdata), .pready(pready), .pslverr(pslverr),
        .en(en), .band(band), .trim(trim), .m(m), .cp_en(cp_en), .cp_fast(cp_fast), .vsel(vsel),
        .locked(locked), .cal_done(cal_done), .cal_fail(cal_fail), .mon_fail(mon_fail)
    );

    always #5 ref_clk = ~ref_clk;
    initial rst_n = 1'b0;

    // Divider at the reference, 2.3 ns late, with one extra short pulse for a slip
    initial begin
        #2.3;
        forever begin
            div_clk = 1'b1;
            #5 div_clk = 1'b0;
            if (slip_div) begin
                #1 div_clk = 1'b1;
                #1 div_clk = 1'b0;
                slip_div = 1'b0;
                #3;
            end else begin
                #5;
            end
        end
    end

    // Monitor edges placed from an origin, so that rounding does not build up over a window
    initial begin
        wait (configured);
        half = WINDOW_NS / mon_count / 2.0;
        origin = 1.7;
        edge_index = 0;
        forever begin
            #(origin + edge_index * half - $realtime);
            mon_clk = ~mon_clk;
            edge_index = edge_index + 1;
            if (!mon_clk && slip_mon) begin
                #(half / 4) mon_clk = 1'b1;
                #(half / 4) mon_clk = 1'b0;
                slip_mon = 1'b0;
            end
            if (!mon_clk && change) begin
                half = WINDOW_NS / new_count / 2.0;
                origin = $realtime;
                edge_index = 0;
                change = 1'b0;
            end
        end
    end

    task automatic write(input logic [7:0] address, input logic [31:0] data);
        @(posedge ref_clk);
        psel <= 1'b1;
        pwrite <= 1'b1;
        paddr <= address;
        pwdata <= data;
        @(posedge ref_clk);
        penable <= 1'b1;
        @(posedge ref_clk);
        psel <= 1'b0;
        penable <= 1'b0;
        pwrite <= 1'b0;
    endtask

    // Report each closed-loop reading once it has been judged
    always @(posedge ref_clk) begin
        if (dut.reading && dut.monitor_done) begin
            repeat (4) @(posedge ref_clk);
            $display("reading %0d count=%0d locked=%0d slips=%0d mon_fail=%0d", count, dut.reading_count,
                     dut.reading_was_locked, dut.slips, mon_fail);
            count = count + 1;
        end
    end

    // Slip or change the word half way through a chosen reading
    always @(posedge ref_clk) begin
        if (dut.reading_start) begin
            started = starts;
            starts = starts + 1;
        end
        if (dut.reading_start && (started == slip_reading || started == change_reading)) begin
            repeat (8192) @(posedge ref_clk);
            if (started == slip_reading) begin
                slip_div = 1'b1;
                slip_mon = 1'b1;
            end else begin
                write(8'h04, new_word);
                change = 1'b1;
            end
        end
    end

    initial begin
        if (!$value$plusargs("word=%d", word) || !$value$plusargs("mon_count=%f", mon_count)
                || !$value$plusargs("window=%d", window) || !$value$plusargs("readings=%d", readings)) begin
            $display("judge_tb: ERROR needs +word= +mon_count= +window= +readings=");
            $finish;
        end
        void'($value$plusargs("slip_reading=%d", slip_reading));
        void'($value$plusargs("restart_after=%d", restart_after));
        if ($value$plusargs("change_reading=%d", change_reading)
                && !($value$plusargs("new_word=%d", new_word) && $value$plusargs("new_count=%f", new_count))) begin
            $display("judge_tb: ERROR +change_reading= needs +new_word= and +new_count=");
            $finish;
        end
        configured = 1'b1;
        repeat (4) @(posedge ref_clk);
        rst_n <= 1'b1;
        repeat (4) @(posedge ref_clk);

        // Close the loop by hand
        write(8'h04, word);
        write(8'h08, {19'd0, 5'd16, 4'd0, 4'd7});
        write(8'h00, 32'h3 | window << 2);
        wait (count == readings);
        if (restart_after >= 0) begin
            write(8'h00, 32'h3 | window << 2);
            repeat (2) @(posedge ref_clk);
            $display("restart mon_fail=%0d", mon_fail);
        end
        $finish;
    end
endmodule
"""


def build(folder, sources, testbench, name):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    bench = folder / f"{name}.sv"
    bench.write_text(testbench)
    image = folder / f"{name}.vvp"
    print(f"compiling {name} into {folder}")
    result = subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, sources), str(bench)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        pytest.fail(f"iverilog failed:\n{result.stdout}{result.stderr}")
    return image


def simulate(image, **options):
    arguments = [f"+{key}={value}" for key, value in options.items()]
    print("running", " ".join(arguments))
    result = subprocess.run(["vvp", "-n", str(image), *arguments], capture_output=True, text=True, timeout=600)
    if result.returncode != 0 or "ERROR" in result.stdout:
        pytest.fail(f"testbench failed:\n{result.stdout}{result.stderr}")
    return result.stdout


def limits(rtl=ROOT / "rtl"):
    found = dict(LIMIT.findall((rtl / "calibrator.sv").read_text()))
    assert set(found) == {"SELF_TEST_LOW", "SELF_TEST_HIGH"}, f"self-test limits not found: {found}"
    return int(found["SELF_TEST_LOW"]), int(found["SELF_TEST_HIGH"])


def tables():
    tables = {"nominal": nominal()}
    for corner in ("tt", "ss_hot", "ff_cold"):
        path = ROOT / "tests" / "cases" / f"params_{corner}.json"
        assert path.exists(), f"corner table {path.name} is missing"
        tables[corner] = Params.from_json(path)
    return tables


# Limits against the corner tables

def test_limits_follow_the_corner_tables():
    low_hz = min(min(params.oscillator.frequency[15]) for params in tables().values())
    high_hz = max(max(params.oscillator.frequency[0]) for params in tables().values())
    expected = (math.floor(low_hz * COUNTS_PER_HZ * 0.99) - 1, math.ceil(high_hz * COUNTS_PER_HZ * 1.01) + 1)
    print(f"span {low_hz / 1e9:.4f} to {high_hz / 1e9:.4f} GHz, limits {expected}, RTL {limits()}")
    assert limits() == expected == (3523, 4690)


@pytest.mark.parametrize("name", ["nominal", "tt", "ss_hot", "ff_cold"])
def test_working_monitor_passes_and_broken_ones_fail(name):
    # The count in band 8 at vmid lies inside; a stuck monitor and one dropping an edge in four lie outside
    low, high = limits()
    params = tables()[name]
    count = params.oscillator.band_frequency(SELF_TEST_BAND, params.taps["vmid"]) * COUNTS_PER_HZ
    print(f"{name}: band {SELF_TEST_BAND} at vmid counts {count:.1f}, limits {low} to {high}")
    assert low <= count <= high
    assert not low <= 0.75 * count <= high
    assert not low <= 0 <= high


def test_missing_limit_fails(tmp_path):
    rtl = tmp_path / "rtl"
    rtl.mkdir()
    text = (ROOT / "rtl" / "calibrator.sv").read_text()
    (rtl / "calibrator.sv").write_text(text.replace("SELF_TEST_HIGH = 16'd", "SELF_TEST_TOP = 16'd"))
    with pytest.raises(AssertionError):
        limits(rtl)


# Self-test in the calibrator

@pytest.fixture(scope="module")
def calibrator(tmp_path_factory):
    folder = tmp_path_factory.mktemp("selftest")
    return build(folder, [ROOT / "rtl" / "calibrator.sv"], CALIBRATOR_TB, "selftest_tb")


def self_test(image, count):
    output = simulate(image, self_test=count)
    steps = [(int(band), int(vsel), int(value)) for band, vsel, value in STEP.findall(output)]
    states = {label: {key: int(value) for key, value in (item.split("=") for item in fields.split())}
              for label, fields in RESULT.findall(output)}
    assert set(states) == {"result", "restart"}, f"the testbench stopped early:\n{output}"
    return steps, states["result"], states["restart"]


@pytest.mark.parametrize("offset", [0, 1000])
def test_count_inside_goes_on_to_the_search(calibrator, offset):
    low, high = limits()
    for count in (low, low + offset, high):
        steps, result, _ = self_test(calibrator, count)
        print(f"self-test count {count}: {len(steps)} counts, {result}")
        assert steps[0] == (SELF_TEST_BAND, 2, count)
        assert len(steps) == 1 + 4 + 1 + 2
        assert (result["monitor_fail"], result["cal_fail"], result["cal_done"], result["busy"]) == (0, 0, 1, 0)


@pytest.mark.parametrize("which", ["zero", "below", "above", "full"])
def test_count_outside_stops_with_mon_fail(calibrator, which):
    low, high = limits()
    count = {"zero": 0, "below": low - 1, "above": high + 1, "full": 0xFFFF}[which]
    steps, result, restart = self_test(calibrator, count)
    print(f"self-test count {count}: {steps}, {result}, after a new start {restart}")
    assert steps == [(SELF_TEST_BAND, 2, count)], "the sequence went on after the self-test failed"
    assert (result["monitor_fail"], result["cal_fail"], result["cal_done"], result["busy"]) == (1, 0, 0, 0)
    assert (result["en"], result["vsel"], result["cp_en"], result["cp_fast"], result["band"]) == (1, 2, 0, 1, 8)
    assert (restart["monitor_fail"], restart["busy"]) == (0, 1)


# Judgement of the closed-loop reading

def ctrl_image(folder, rtl=ROOT / "rtl"):
    return build(folder, [rtl / f"{name}.sv" for name in MODULES], CTRL_TB, "judge_tb")


@pytest.fixture(scope="module")
def ctrl(tmp_path_factory):
    return ctrl_image(tmp_path_factory.mktemp("judge"))


def readings(image, **options):
    output = simulate(image, **{"word": WORD, "window": 2, "readings": 4, **options})
    found = [{"count": int(count), "locked": int(locked), "slips": int(slips), "mon_fail": int(mon_fail)}
             for _, count, locked, slips, mon_fail in READING.findall(output)]
    for index, entry in enumerate(found):
        print(f"reading {index}: {entry}")
    assert len(found) == options.get("readings", 4), f"the testbench stopped early:\n{output}"
    restart = re.findall(r"^restart mon_fail=(\d)$", output, re.M)
    return found, int(restart[0]) if restart else None


def deviation_ppm(count, word=WORD):
    return (512 * count - word) / word * 1e6


@pytest.mark.parametrize("count,fails", [(15000, False), (15003, False), (14997, False),
                                         (15004, True), (14996, True), (15300, True)])
def test_reading_judged_at_200_ppm(ctrl, count, fails):
    # 15,003 and 14,997 lie exactly 200 ppm from the word, 15,004 and 14,996 just outside
    found, restart = readings(ctrl, mon_count=f"{count}.0", restart_after=1)
    print(f"count {count}: {deviation_ppm(count):+.1f} ppm")

    # The first window opens as the loop closes, before lock, and is never judged
    assert (found[0]["locked"], found[0]["mon_fail"]) == (0, 0)
    for entry in found[1:]:
        assert (entry["count"], entry["locked"], entry["slips"]) == (count, 1, 0)
        assert entry["mon_fail"] == int(fails)
    assert restart == 0, "a new start must clear mon_fail"


def test_short_windows_are_not_judged(ctrl):
    # A 4,096-cycle window of a monitor 2 % fast
    found, _ = readings(ctrl, mon_count="15300.0", window=1)
    assert all(entry["count"] in (3824, 3825) for entry in found[1:])
    assert all(entry["mon_fail"] == 0 for entry in found)


def slip_and_change(image):
    slipped, _ = readings(image, mon_count="15003.0", slip_reading=2, readings=5)
    changed, _ = readings(image, mon_count="15000.0", change_reading=2, new_word=WORD_HIGHER,
                          new_count="15150.0", readings=5)
    return slipped, changed


def test_slip_and_word_change_are_not_judged(ctrl):
    slipped, changed = slip_and_change(ctrl)

    # One slip keeps lock and puts one count into its window, 267 ppm from the word
    assert [entry["count"] for entry in slipped[1:]] == [15003, 15004, 15003, 15003]
    assert [entry["slips"] for entry in slipped[1:]] == [0, 1, 1, 1]
    assert all(entry["locked"] == 1 for entry in slipped[1:])
    assert all(entry["mon_fail"] == 0 for entry in slipped)

    # The window of the word change reads half way between the words; later ones read the new word
    assert 15070 <= changed[2]["count"] <= 15080 and changed[2]["locked"] == 1
    assert [entry["count"] for entry in changed[3:]] == [15150, 15150]
    assert all(entry["mon_fail"] == 0 for entry in changed)


def broken_copy(folder, old, new):
    rtl = folder / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    path = rtl / "abalun_ctrl.sv"
    text = path.read_text()
    assert text.count(old) == 1, f"{old!r} is not once in abalun_ctrl.sv"
    path.write_text(text.replace(old, new))
    return rtl


@pytest.mark.parametrize("name,old,new,caught", [
    ("blind to slips", "slips == reading_slips && ", "", "slip"),
    ("blind to word changes", "reading_word_held\n", "1'b1\n", "change"),
])
def test_broken_judgement_is_caught(tmp_path, name, old, new, caught):
    slipped, changed = slip_and_change(ctrl_image(tmp_path, broken_copy(tmp_path, old, new)))
    found = slipped if caught == "slip" else changed
    print(name, found)
    assert any(entry["mon_fail"] for entry in found), f"a judgement {name} passed"
