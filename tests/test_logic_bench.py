import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402

PASSING = """weat_ctrl_tb CLOCKS_PER_BIT 2 WAIT_CLOCKS 8 SETTLE_CLOCKS 6 RELEASE_CLOCKS 7
checks = 1091
failures = 0
"""

FAILING = """FAIL at 16501000: en low: outputs cleared (en_analog 0 cal 0 filt 0 eq 0 trim 0 ready 1)
FAIL at 33001000: 40 ns pulse after 3 clocks: ready after 31 clocks, expected 30 (en_analog 1 cal 0 filt 1 eq 0 trim 87 ready 1)
weat_ctrl_tb CLOCKS_PER_BIT 2 WAIT_CLOCKS 8 SETTLE_CLOCKS 6 RELEASE_CLOCKS 7
checks = 1091
failures = 2
"""

RESET = """UNKNOWN at 250000: site 1 en_analog 0 cal x filt x eq x trim xxxxxxx ready x
UNKNOWN at 250000: site 0 en_analog 0 cal 0 filt 0 eq 0 trim 00000z0 ready 0
sites_ready = 2
reset_unknowns = 12
"""


def test_failures_of_a_known_log():
    assert logic.bench_failures(PASSING) == 0
    assert logic.bench_failures(FAILING) == 2


def test_missing_summary_fails():
    with pytest.raises(logic.BenchError):
        logic.bench_failures(PASSING.replace("failures = 0\n", ""))
    with pytest.raises(logic.BenchError):
        logic.reset_unknowns(RESET.replace("reset_unknowns = 12\n", ""))


@pytest.mark.parametrize("line", ["failures = ", "failures = two", "failures = -1", "failures = 0.5", "failures = 1 1"])
def test_garbled_count_fails(line):
    with pytest.raises(logic.BenchError):
        logic.bench_failures(PASSING.replace("failures = 0", line))


def test_repeated_summary_fails():
    with pytest.raises(logic.BenchError):
        logic.bench_failures(PASSING + "failures = 0\n")


def test_count_must_agree_with_fail_lines():
    with pytest.raises(logic.BenchError):
        logic.bench_failures(FAILING.replace("failures = 2", "failures = 0"))
    with pytest.raises(logic.BenchError):
        logic.bench_failures(PASSING.replace("failures = 0", "failures = 3"))


def test_no_checks_fails():
    with pytest.raises(logic.BenchError):
        logic.bench_failures(PASSING.replace("checks = 1091", "checks = 0"))


def test_unknown_bits_counted():
    assert logic.unknown_bits("UNKNOWN at 250000: site 1 en_analog 0 cal x filt x eq x trim xxxxxxx ready x") == 11
    assert logic.unknown_bits("UNKNOWN at 250000: site 0 en_analog x cal 0 filt 0 eq 0 trim 1000z01 ready 1") == 2
    assert logic.unknown_bits("UNKNOWN at 250000: site 0 en_analog 1 cal 0 filt 1 eq 0 trim 1010111 ready 1") == 0
    with pytest.raises(logic.BenchError):
        logic.unknown_bits("UNKNOWN at 250000: site 0 en_analog 1 cal 0 filt 1 eq 0 ready x")
    with pytest.raises(logic.BenchError):
        logic.unknown_bits("UNKNOWN at 250000: site 0 en_analog 1 cal 0 eq 0 trim 1010111 ready 1")


@pytest.mark.parametrize("bits, count", [("x", 1), ("z", 1), ("X", 1), ("0", 0), ("1", 0)])
def test_unknown_eq_counted(bits, count):
    line = f"UNKNOWN at 250000: site 0 en_analog 1 cal 1 filt 0 eq {bits} trim 1000000 ready 0"
    assert logic.unknown_bits(line) == count


def test_line_without_eq_fails():
    with pytest.raises(logic.BenchError):
        logic.unknown_bits("UNKNOWN at 250000: site 0 en_analog 1 cal 0 filt 1 trim 1010111 ready 1")


def test_reset_unknowns_of_a_known_log():
    assert logic.reset_unknowns(RESET) == 12
    clean = "sites_ready = 2\nreset_unknowns = 0\n"
    assert logic.reset_unknowns(clean) == 0


def test_reset_count_must_agree_with_listed_bits():
    with pytest.raises(logic.BenchError):
        logic.reset_unknowns(RESET.replace("reset_unknowns = 12", "reset_unknowns = 11"))
    with pytest.raises(logic.BenchError):
        logic.reset_unknowns(RESET.replace("reset_unknowns = 12", "reset_unknowns = 20"))


def test_reset_test_that_stopped_short_fails():
    with pytest.raises(logic.BenchError):
        logic.reset_unknowns(RESET.replace("sites_ready = 2", "sites_ready = 1"))
    with pytest.raises(logic.BenchError):
        logic.reset_unknowns(RESET.replace("sites_ready = 2\n", ""))
    with pytest.raises(logic.BenchError):
        logic.reset_unknowns("FAIL: no end within 160 clocks\n" + RESET)


def test_synthesis_paths_made_local():
    script = "read_liberty -lib build/logic/cells.lib\nread_slang rtl/weat_ctrl.sv --top weat_ctrl\n" \
             "write_verilog -noattr build/logic/weat_ctrl.v\n"
    assert logic.local_script(script) == "read_liberty -lib cells.lib\nread_slang weat_ctrl.sv --top weat_ctrl\n" \
                                         "write_verilog -noattr weat_ctrl.v\n"
    assert logic.local_script("read_slang other/rtl/x.sv") == "read_slang other/rtl/x.sv"


def test_missing_tool_and_crash_fail(tmp_path):
    with pytest.raises(logic.BenchError):
        logic.run(["weat_no_such_tool"], tmp_path, "missing")
    with pytest.raises(logic.BenchError):
        logic.run([sys.executable, "-c", "import sys; print('failures = 0'); sys.exit(3)"], tmp_path, "crash")
    assert logic.run([sys.executable, "-c", "print('failures = 0')"], tmp_path, "clean") == "failures = 0\n"
