import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches" / "energy"))

import energy_bench  # noqa: E402
from agreement import BlockResultError  # noqa: E402
from energy_bench import EnergyError, METERS, breakdown, printed, read_deck, worst_cycle  # noqa: E402

VDD = 1.8


# KNOWN SIGNAL
# A stand-in macro whose meters draw set currents. CLK crosses 50% rising
# at 10 and 30 ns and falling at 15 and 35 ns, so the cycles run from 10 to
# 20 ns and from 30 to 40 ns. The core draws 1 mA while pre_n is low and
# 0.25 mA while it is high (from 10.25 to 15.35 ns at 50%), and the
# amplifiers draw 2 mA from 10.6 to 10.8 ns, across SAE's rise.
TIMED = [(10, 0x0001), (30, 0x8000)]
SOURCES = {
    "core": "pwl(0 1m 10.25n 1m 10.251n 0.25m 15.35n 0.25m 15.351n 1m "
            "30.25n 1m 30.251n 0.25m 35.35n 0.25m 35.351n 1m)",
    "decoder": "pwl(0 1m 25n 1m 25.001n 3m)",
    "control": "dc 0.5m",
    "timer": "dc 0.1m",
    "write": "dc 0",
    "sense": "pwl(0 0 10.6n 0 10.601n 2m 10.8n 2m 10.801n 0 30.6n 0 30.601n 2m 30.8n 2m 30.801n 0)",
    "output": "dc 0.3m",
}


def pwl(points):
    return "pwl(" + " ".join(f"{time:g}n {value:g}" for time, value in points) + ")"


def pulses(times, edge=0.1):
    points = [(0, 0)]
    for start, stop in times:
        points += [(start, 0), (start + edge, VDD), (stop, VDD), (stop + edge, 0)]
    return pwl(points)


def bitline(high, start):
    # The high bitline falls 500 mV from SAE at 10% and climbs back 50 mV
    # before pre_n falls through 90% (start + 5.31 ns); the low one falls to 0.
    if high:
        return [(start + 0.62, VDD), (start + 0.8, 1.3), (start + 5.2, 1.35), (start + 5.32, 1.35),
                (start + 5.5, VDD)]
    return [(start + 0.3, VDD), (start + 0.9, 0), (start + 5.32, 0), (start + 5.5, VDD)]


def stand_in():
    lines = [".subckt stand_in clk vdd vss"]
    lines += [f"v{name} vdd vdd_{name} 0" for name in METERS]
    lines += [f"i{name} vdd_{name} vss {source}" for name, source in SOURCES.items()]
    lines.append(f"vpre pre_n vss {pulses([(10.2, 15.3), (30.2, 35.3)])}")
    lines.append(f"vtmr tmr vss {pulses([(10.45, 14.9), (30.45, 34.9)])}")
    lines.append(f"vsae sae vss {pulses([(10.6, 15.2), (30.6, 35.2)], edge=0.2)}")
    lines.append("vwl15 wl15 vss 0")
    for column in range(16):
        for line in ["bl", "blb"]:
            points = [(0, VDD)]
            for start, word in TIMED:
                one = (word >> column) & 1
                points += bitline(one == (line == "bl"), start)
            lines.append(f"v{line}{column} {line}{column} vss {pwl(points)}")
    lines.append(".ends stand_in")
    return lines


def known_deck():
    saves, lines = energy_bench.metered_lines()
    return "\n".join([
        "energy bench measures on a known signal",
        f".csparam supply={VDD}",
        *[f".csparam timed{k}_rise={start}e-9\n.csparam timed{k}_word={word}"
          for k, (start, word) in enumerate(TIMED)],
        *stand_in(),
        f"vmacro vddm 0 {VDD}",
        f"vclk clk 0 pulse(0 {VDD} 9.95n 100p 100p 4.9n 20n)",
        "xdut clk vddm 0 stand_in",
        ".control",
        "save v(clk) i(vmacro) " + " ".join(saves) + " v(xdut.sae) v(xdut.pre_n) v(xdut.wl15)"
        + " " + " ".join(f"v(xdut.bl{column}) v(xdut.blb{column})" for column in range(16)),
        "tran 5p 45n",
        "let half = supply / 2",
        "let high = 0.9 * supply",
        "let low = 0.1 * supply",
        *lines,
        ".endc",
        ".end",
    ]) + "\n"


@pytest.fixture(scope="module")
def known(tmp_path_factory):
    folder = tmp_path_factory.mktemp("energy")
    (folder / "known.sp").write_text(known_deck())
    result = subprocess.run(["ngspice", "-b", "known.sp"], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return energy_bench.parse_figures(result.stdout, "known.sp")


def test_failed_measure_fails_the_run(tmp_path):
    deck = known_deck().replace(f"vtmr tmr vss {pulses([(10.45, 14.9), (30.45, 34.9)])}", "vtmr tmr vss 0")
    assert "vtmr tmr vss 0\n" in deck
    with pytest.raises(EnergyError, match="no such variable"):
        energy_bench.simulate(tmp_path, "broken", deck, ["cycle0_control_sae_pj"])


def pj(milliamps, nanoseconds):
    return milliamps * 1e-3 * nanoseconds * 1e-9 * VDD * 1e12


def test_meters_give_their_block_energy(known):
    assert known["cycle0_decoder_pj"] == pytest.approx(pj(1, 10), rel=1e-3)
    assert known["cycle1_decoder_pj"] == pytest.approx(pj(3, 10), rel=1e-3)
    assert known["cycle0_control_pj"] == pytest.approx(pj(0.5, 10), rel=1e-3)
    assert known["cycle0_timer_pj"] == pytest.approx(pj(0.1, 10), rel=1e-3)
    assert known["cycle0_output_pj"] == pytest.approx(pj(0.3, 10), rel=1e-3)
    assert known["cycle0_sense_pj"] == pytest.approx(pj(2, 0.2), rel=1e-2)
    assert known["cycle0_write_pj"] == pytest.approx(0, abs=1e-6)


def test_macro_source_is_the_sum_with_its_sign(known):
    for k in range(2):
        parts = sum(known[f"cycle{k}_{name}_pj"] for name in METERS)
        assert known[f"cycle{k}_macro_pj"] == pytest.approx(parts, rel=1e-4)
        assert known[f"cycle{k}_macro_pj"] > 0


def test_core_splits_at_the_precharge_edges(known):
    # 1 mA while pre_n is low, 0.25 mA while it is high (10.25 to 15.35 ns)
    assert known["cycle0_core_pj"] == pytest.approx(pj(1, 4.9) + pj(0.25, 5.1), rel=1e-3)
    assert known["cycle0_core_before_pj"] == pytest.approx(pj(1, 0.25), rel=1e-2)
    assert known["cycle0_core_after_pj"] == pytest.approx(pj(1, 4.65), rel=1e-3)


def test_sae_windows(known):
    # Control from tmr at 50% (10.5 ns) to the CLK fall (15 ns), the
    # amplifiers from SAE at 10% to 90% (10.62 to 10.78 ns).
    assert known["cycle0_control_sae_pj"] == pytest.approx(pj(0.5, 4.5), rel=1e-3)
    assert known["cycle0_sense_sae_rise_pj"] == pytest.approx(pj(2, 0.16), rel=1e-2)


def test_kick_on_the_high_bitline(known):
    for k in range(2):
        assert known[f"cycle{k}_kick_mv"] == pytest.approx(500, abs=1)
        assert known[f"cycle{k}_restored_mv"] == pytest.approx(50, abs=1)


# PICKING THE CYCLE
def unmetered(first, second, energy=None):
    return {"energy_pj": max(first, second) if energy is None else energy,
            "cycle0_macro_pj": first, "cycle1_macro_pj": second}


def metered(scale):
    figures = {}
    for k in range(2):
        values = {"core_pj": 1.0, "decoder_pj": 0.8, "control_pj": 1.8, "timer_pj": 0.1,
                  "write_pj": 0.1, "sense_pj": 2.2, "output_pj": 1.0,
                  "core_before_pj": 0.1, "core_after_pj": 0.7, "control_sae_pj": 0.5,
                  "sense_sae_rise_pj": -0.05, "kick_mv": 500.0, "restored_mv": 2.0}
        factor = scale[k]
        values = {name: value * factor for name, value in values.items()}
        values["macro_pj"] = sum(values[f"{name}_pj"] for name in METERS)
        figures.update({f"cycle{k}_{name}": value for name, value in values.items()})
    return figures


def test_worst_cycle_in_both_orders():
    assert worst_cycle(unmetered(6.8, 7.1)) == 1
    assert worst_cycle(unmetered(7.1, 6.8)) == 0


def test_blocks_come_from_the_worst_cycle_in_both_orders():
    second = breakdown(unmetered(6.8, 7.0), metered([0.5, 1.0]))
    assert second["worst_timed_read"] == 1
    assert second["energy_sense_pj"] == pytest.approx(2.2)
    first = breakdown(unmetered(7.0, 6.8), metered([1.0, 0.5]))
    assert first["worst_timed_read"] == 0
    assert first["energy_sense_pj"] == pytest.approx(2.2)


def test_energy_that_is_no_cycle_fails():
    with pytest.raises(EnergyError, match="none of the cycle energies"):
        worst_cycle(unmetered(6.8, 7.1, energy=7.3))


def test_missing_cycle_fails():
    figures = unmetered(6.8, 7.1)
    del figures["cycle0_macro_pj"]
    with pytest.raises(BlockResultError, match="unmetered: no figure cycle0_macro_pj"):
        worst_cycle(figures)


# ARITHMETIC
def test_sum_difference_and_shares():
    figures = breakdown(unmetered(6.9, 8.75), metered([1.0, 1.0]))
    assert figures["energy_sum_pj"] == pytest.approx(7.0)
    assert figures["energy_difference_pct"] == pytest.approx(20.0)
    assert figures["share_sense_pct"] == pytest.approx(2.2 / 7.0 * 100)
    assert sum(figures[f"share_{name}_pct"] for name in METERS) == pytest.approx(100)
    assert figures["core_precharge_pj"] == pytest.approx(0.8)
    assert figures["core_access_pj"] == pytest.approx(0.2)
    assert figures["sense_sae_rise_pj"] == pytest.approx(-0.05)


def test_difference_has_no_sign_and_refers_to_the_unmetered_macro():
    above = breakdown(unmetered(5.0, 5.6), metered([1.0, 1.0]))
    assert above["energy_difference_pct"] == pytest.approx(25.0)
    below = breakdown(unmetered(5.0, 8.75), metered([1.0, 1.0]))
    assert below["energy_difference_pct"] == pytest.approx(20.0)


def test_nonpositive_energy_fails():
    with pytest.raises(EnergyError, match="not a positive energy"):
        breakdown(unmetered(-1.0, -2.0), metered([1.0, 1.0]))
    with pytest.raises(EnergyError, match="sum of the blocks"):
        breakdown(unmetered(6.9, 7.0), metered([-1.0, -1.0]))


def test_missing_metered_figure_fails():
    figures = metered([1.0, 1.0])
    del figures["cycle1_timer_pj"]
    with pytest.raises(BlockResultError, match="metered: no figure cycle1_timer_pj"):
        breakdown(unmetered(6.9, 7.0), figures)
    assert breakdown(unmetered(7.0, 6.9), figures)["energy_timer_pj"] == pytest.approx(0.1)


# PARSING
RUN = """Circuit: batram read access
readback_errors = 0
energy_pj = 7.10145
cycle0_macro_q      =  -3.78271e-12 from=  3.50941e-08 to=  4.50941e-08
cycle0_macro_pj = 6.80887
cycle1_macro_pj = 7.10145
"""
NAMES = ["energy_pj", "cycle0_macro_pj", "cycle1_macro_pj"]


def test_run_output_is_read():
    figures = printed(RUN, NAMES, "unmetered")
    assert figures == {"energy_pj": 7.10145, "cycle0_macro_pj": 6.80887, "cycle1_macro_pj": 7.10145}


def test_missing_figure_fails():
    with pytest.raises(BlockResultError, match="no figure cycle1_macro_pj"):
        printed(RUN.replace("cycle1_macro_pj = 7.10145\n", ""), NAMES, "unmetered")


def test_garbled_figure_fails():
    with pytest.raises(BlockResultError, match="energy_pj is '7.1O145', not a number"):
        printed(RUN.replace("7.10145\ncycle0", "7.1O145\ncycle0"), NAMES, "unmetered")


def test_wrong_readback_fails():
    with pytest.raises(EnergyError, match="2 outputs read back wrong"):
        printed(RUN.replace("readback_errors = 0", "readback_errors = 2"), NAMES, "unmetered")
    with pytest.raises(BlockResultError, match="no figure readback_errors"):
        printed(RUN.replace("readback_errors = 0\n", ""), NAMES, "unmetered")


# READ DECK
@pytest.fixture
def environment(monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", "/run/header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "/run/cells.spice")


def test_read_deck_is_the_read_bench(environment):
    deck = read_deck("batram_metered.spice", "batram_metered", ["i(v.xdut.vcore)"], ["echo done"])
    read = (ROOT / "benches" / "read.sp").read_text()
    assert ".include /run/header.spice\n.include /run/cells.spice\n" in deck
    assert " vddm 0 batram_metered\n" in deck
    assert "$ROOT" not in deck and "../cells" not in deck
    assert deck.index(".save i(v.xdut.vcore)") < deck.index(".control")
    assert deck.index("echo done") < deck.rindex(".endc")
    control = read[read.index(".control"):read.rindex(".endc")]
    assert control in deck


def test_changed_read_bench_fails(environment, monkeypatch, tmp_path):
    changed = tmp_path / "read.sp"
    changed.write_text((ROOT / "benches" / "read.sp").read_text().replace(" vddm 0 batram\n", " vddm 0 other\n"))
    monkeypatch.setattr(energy_bench, "READ_DECK", changed)
    with pytest.raises(EnergyError, match="vddm 0 batram"):
        read_deck("batram_top.spice", "batram", [], [])


# METERED COPY
def test_every_instance_is_metered():
    import gen_batram
    instances = [line.split() for line in gen_batram.metered_netlist().splitlines() if line.startswith("x")]
    assert len(instances) == 4 + 3 * 16
    assert all(words[-3].startswith("vdd_") and words[-3] != "vdd" for words in instances)
    meters = {words[-3] for words in instances}
    assert meters == {f"vdd_{name}" for name in METERS}


def test_unmetered_instance_fails(monkeypatch):
    import gen_batram
    product = gen_batram.netlist()
    extra = product.replace(".ends batram", "xspare a b vdd vss spare_cell\n.ends batram")
    monkeypatch.setattr(gen_batram, "netlist", lambda: extra)
    with pytest.raises(ValueError, match="no supply meter for: xspare"):
        gen_batram.metered_netlist()
