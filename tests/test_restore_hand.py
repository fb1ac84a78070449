# Level of a1 at the read's wordline after a strike, bench against hand estimates of M5

import math
import re
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

from virsel import benches, kit, netlist, ngspice, sizes, strike

ROOT = Path(__file__).resolve().parent.parent
SIZES = ROOT / "sizes/trials/redesign.json"
DECK = ROOT / "tests/cases/restore_hand/refresh_m5.sp"
VDD = 1.2

# bench over hand, as for the write delay: a factor of 2 either way falls outside
BAND = (0.67, 1.5)

# VNN of the first window, and of the committed low end, both at the low end's VPP
LEVELS = {"first": -1.05, "low": strike.WINDOW["low"]["vnn"]}
VPP = strike.WINDOW["low"]["vpp"]

READ = strike.Case("a1", 1, 1, 1.0)
HOLD = strike.Case("a1", 1, 1, strike.HOLD)
CASES = [READ, HOLD]

# Euler step of the timed estimate (s)
STEP = 0.05e-12


def check_deck():
    """The device deck holds M5 at the size of the redesign and the two VNN levels."""
    text = DECK.read_text()
    m5 = sizes.load(SIZES)["M5"]
    device = re.search(r"^XM5 .* sg13_hv_pmos w=(\S+) l=(\S+) ng=1$", text, re.M)
    current = re.search(r"^let current = 100e-9 \* (\S+) / (\S+)$", text, re.M)
    assert device and current, f"{DECK.name} has no M5 or no threshold current"
    drawn = (kit.parse_um(device.group(1)), kit.parse_um(device.group(2)))
    assert drawn == pytest.approx((m5["w"], m5["l"])), f"{DECK.name} has M5 {drawn}, the redesign {m5['w']}/{m5['l']}"
    assert (float(current.group(1)), float(current.group(2))) == pytest.approx(drawn)
    for source in ("Vm5_gate", "Vrfb"):
        found = [float(value) for value in re.findall(rf"^alter {source} dc = (-\S+)$", text, re.M)]
        assert found == pytest.approx(list(LEVELS.values())), f"{DECK.name} sets {source} to {found}"


def device_tables(folder, cell):
    names = ([f"vtp_{step}" for step in range(41)]
             + [f"iv_{end}_{point}" for end in LEVELS for point in range(221)]
             + [f"cap_{end}_{point}" for end in LEVELS for point in range(23)])
    figures = ngspice.run(DECK, names, "tt", netlist=cell, folder=folder).figures
    return {
        "vsb": np.arange(41) * 0.05,
        "vtp": np.array([figures[f"vtp_{step}"] for step in range(41)]),
        "iv": {end: (np.arange(221) * 0.01, np.array([figures[f"iv_{end}_{point}"] for point in range(221)]))
               for end in LEVELS},
        "cap": {end: (np.arange(23) * 0.1, np.array([figures[f"cap_{end}_{point}"] for point in range(23)]))
                for end in LEVELS},
    }


def bench(folder, cell, vnn):
    """The reduced strike bench on the redesign, both cases at the low end's VPP and the given VNN."""
    plan = benches.strike_bench(CASES, ("low",))
    text = benches.render_strike(CASES, ("low",), sizes_path=SIZES)
    committed = f".param vdd=1.2 vpp_low={VPP} vnn_low={LEVELS['low']}"
    assert text.count(committed) == 1, "the strike bench has no .param line for the low end"
    text = text.replace(committed, f".param vdd=1.2 vpp_low={VPP} vnn_low={vnn}")

    # a1 before the strike and as RFB starts to fall, db at the wordline's rise
    columns = {}
    for group_name, group in plan["groups"].items():
        refresh = group["measured"].wl_rise - benches.LEAD
        for column in group["columns"]:
            cell_name = f"x{column.name}_0"
            extra = [
                f"meas tran {column.name}_before find v({cell_name}.a1) at={kit.spice_ns(column.t0)}n",
                f"meas tran {column.name}_start find v({cell_name}.a1) "
                f"at={kit.spice_ns(refresh - benches.ASSERT_EDGE / 2)}n",
                f"meas tran {column.name}_db find v({cell_name}.db) at=$&{group_name}_rise",
            ]
            line = re.search(rf'^echo "case {column.name} {column.case.name} low .*$', text, re.M)
            assert line, f"the strike bench prints no case line for {column.case.name}"
            text = text[:line.end()] + "\n" + "\n".join(extra) + text[line.end():]
            columns[column.case.name] = {"column": column.name, "group": group_name,
                                         "t0": column.t0 * 1e-9, "refresh": refresh * 1e-9}

    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "strike.sp"
    deck.write_text(text)
    names = [f"{entry['column']}_{kind}" for entry in columns.values()
             for kind in ("a1", "a2", "before", "start", "db")]
    names += sorted({f"{entry['group']}_rise" for entry in columns.values()})
    run = ngspice.run(deck, names, "tt", netlist=cell, folder=folder / "tt")

    restores = {}
    for line in run.log.splitlines():
        fields = line.split()
        if fields[:1] == ["case"] and len(fields) > 7 and fields[6] == "restore":
            restores[fields[2]] = float(fields[7])
    results = {}
    for case, entry in columns.items():
        assert case in restores, f"no case line for {case} in {folder}"
        name = entry["column"]
        results[case] = {kind: run.figures[f"{name}_{kind}"] for kind in ("a1", "a2", "before", "start", "db")}
        results[case].update(restore=restores[case], rise=run.figures[f"{entry['group']}_rise"],
                             t0=entry["t0"], refresh=entry["refresh"])
    return results


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    check_deck()
    start = time.monotonic()
    folder = tmp_path_factory.mktemp("restore_hand")
    cell = folder / "hard11t.spice"
    cell.write_text(netlist.hard11t(SIZES))
    with ThreadPoolExecutor(max_workers=2) as pool:
        tables = pool.submit(device_tables, folder / "device", cell)
        benched = {end: pool.submit(bench, folder / f"bench_{end}", cell, vnn) for end, vnn in LEVELS.items()}
        result = {"tables": tables.result(), "bench": {end: job.result() for end, job in benched.items()}}
    result["seconds"] = time.monotonic() - start
    return result


def stall(tables, vnn):
    """a1 = VNN + |Vtp(VDD - a1)|, solved by bisection over the table."""
    vsb, vtp = tables["vsb"], tables["vtp"]

    def excess(level):
        return vnn + np.interp(VDD - level, vsb, vtp) - level

    # the excess falls as a1 rises, because |Vtp| falls with the source-to-body voltage
    low, high = VDD - vsb[-1], VDD - vsb[0]
    assert excess(low) > 0 > excess(high), f"no stall level within the threshold table at VNN {vnn} V"
    for _ in range(60):
        middle = (low + high) / 2
        low, high = (middle, high) if excess(middle) > 0 else (low, middle)
    return (low + high) / 2


def strike_current(moment, t0, params):
    if t0 is None or moment < t0:
        return 0.0
    q, rise, fall = params["q_strike"], params["tau_rise"], params["tau_fall"]
    return q / (fall - rise) * (math.exp(-(moment - t0) / fall) - math.exp(-(moment - t0) / rise))


def timed_level(tables, end, start_level, start, stop, t0=None):
    """a1 at stop after C(a1) da1/dt = I_strike - I_M5(a1) from start, RFB at VNN throughout."""
    levels, currents = tables["iv"][end]
    cap_levels, caps = tables["cap"][end]
    assert 0 <= start_level <= levels[-1], f"a1 starts at {start_level:.3f} V, outside the M5 table"
    slopes = np.gradient(currents, levels)
    fastest = min(np.interp(levels, cap_levels, caps)[slopes > 0] / slopes[slopes > 0])
    assert STEP < fastest / 50, f"step {STEP:.2e} s against a time constant of {fastest:.2e} s at a1"
    params = ngspice.corner_parameters("tt")
    level, moment = start_level, start
    while moment < stop:
        injected = strike_current(moment, t0, params)
        level += STEP * (injected - np.interp(level, levels, currents)) / np.interp(level, cap_levels, caps)
        moment += STEP
    return level


def record(runs):
    """The figures of the run, printed once for the note."""
    tables = runs["tables"]
    print()
    print(" Vsb (V)  |Vtp| (V), |Id| = 100 nA x W/L at |Vds| = 50 mV")
    for step in range(0, 41, 4):
        print(f"{tables['vsb'][step]:8.2f}  {tables['vtp'][step]:8.4f}")
    for end, vnn in LEVELS.items():
        levels, currents = tables["iv"][end]
        cap_levels, caps = tables["cap"][end]
        print(f"VNN {vnn} V: stall a1 = {stall(tables, vnn):+.4f} V, "
              f"I(M5) at a1 0.02/0.1/0.2 V = {', '.join(f'{np.interp(a, levels, currents) * 1e6:.3f}' for a in (0.02, 0.1, 0.2))} uA, "
              f"C_a1 at 0/0.2/1.2 V = {', '.join(f'{np.interp(a, cap_levels, caps) * 1e15:.3f}' for a in (0, 0.2, 1.2))} fF")
        for case in CASES:
            result = runs["bench"][end][case.name]
            print(f"  {case.name}: a1 before the strike {result['before']:.4f} V, as RFB falls {result['start']:.4f} V, "
                  f"at the wordline's rise {result['a1']:.4f} V ({result['a1'] / VDD * 100:.2f}%), "
                  f"a2 {result['a2']:.4f} V, db {result['db']:.4f} V, case line restore {result['restore']:.3f}%")
    print(f"run time = {runs['seconds']:.1f} s")


def test_case_line_is_the_larger_of_a1_and_a2(runs):
    for end in LEVELS:
        for case in CASES:
            result = runs["bench"][end][case.name]
            larger = max(abs(result["a1"]), abs(result["a2"])) / VDD * 100
            assert result["restore"] == pytest.approx(larger, abs=0.01), f"{case.name} at {end}"


@pytest.mark.xfail(strict=True, reason="listed miss virsel:miss:restore_hand_stall: the bench's a1 is 5 to 9 "
                   "times the threshold-limited stall level, because the refresh's time and the strike's tail set it")
def test_stall_level_against_bench_at_first_window(runs):
    # The stall is the level at which M5 still carries 100 nA x W/L, which a1 only
    # approaches. In the run of this test on 8f7d698 the bench left a1p_s1_1 at 0.183 V
    # against a stall of 0.020 V, and we split the 0.163 V as follows.
    #
    # The strike's tail accounts for 0.081 V. It still delivers 0.75 uA at the rise, and
    # the timed estimate gives 0.168 V with it and 0.087 V without it.
    #
    # The release kick accounts for none. It left a1 at 0.218 V before the strike (0.290 V
    # in the run at VNN -1.5 V), yet a1 stood at 1.685 V in both runs as RFB began to fall.
    #
    # The refresh's 393 ps before the wordline account for 0.067 V, the timed estimate
    # without the strike less the stall. M5 carries only 0.64 uA at a1 = 0.1 V against
    # the 1.9 fF of a1, so a1 is still falling at the rise.
    #
    # The last 0.015 V is what the timed estimate leaves, and it includes db, which stands
    # at 0.022 V at the rise while both estimates hold it at 0 V.
    #
    # The hold case (0.100 V, stall 0.020 V, timed 0.084 V) has no strike current left.
    record(runs)
    hand = stall(runs["tables"], LEVELS["first"])
    assert hand > 0, f"stall level {hand:.4f} V at VNN {LEVELS['first']} V"
    misses = []
    for case in CASES:
        result = runs["bench"]["first"][case.name]
        ratio = result["a1"] / hand
        print(f"{case.name}: bench a1 {result['a1']:.4f} V, stall {hand:.4f} V, bench/hand {ratio:.2f}")
        if not BAND[0] < ratio < BAND[1]:
            misses.append(f"{case.name}: bench a1 {result['a1']:.4f} V against stall {hand:.4f} V ({ratio:.2f})")
    assert not misses, "\n".join(misses)


def test_stall_below_zero_at_low_end(runs):
    hand = stall(runs["tables"], LEVELS["low"])
    assert hand < 0, f"stall level {hand:.4f} V at VNN {LEVELS['low']} V"
    for case in CASES:
        result = runs["bench"]["low"][case.name]
        assert 0 <= result["a1"] < 0.1 * VDD, f"{case.name}: a1 {result['a1']:.4f} V at VNN {LEVELS['low']} V"


def test_timed_level_against_bench_at_first_window(runs):
    # RFB is taken as a step at its 50% fall, from a1 as the bench has it at the start of
    # that edge. a1 is then followed to the wordline's 50% rise with M5's DC current, the
    # strike's own current and C_a1, with db at 0 V. The hold case's strike came 100 ns
    # earlier, so it adds nothing.
    #
    # At VNN -1.5 V the estimates are printed only. There a1 of the hold case (0.016 V in
    # the run on 8f7d698) has met db, which stands at 0.021 V at the rise, and the
    # estimate with db at 0 V gives 0.0005 V.
    tables = runs["tables"]
    params = ngspice.corner_parameters("tt")
    misses = []
    for end in LEVELS:
        for case in CASES:
            result = runs["bench"][end][case.name]
            with_tail = timed_level(tables, end, result["start"], result["refresh"], result["rise"], result["t0"])
            without = timed_level(tables, end, result["start"], result["refresh"], result["rise"])
            ratio = result["a1"] / with_tail
            print(f"VNN {LEVELS[end]} V, {case.name}: {(result['rise'] - result['refresh']) * 1e12:.0f} ps from RFB's 50% "
                  f"to the wordline's 50%, strike current at the rise {strike_current(result['rise'], result['t0'], params) * 1e6:.3f} uA, "
                  f"hand a1 {with_tail:.4f} V ({without:.4f} V without the strike), bench {result['a1']:.4f} V, "
                  f"bench/hand {ratio:.2f}")
            if end == "first" and not BAND[0] < ratio < BAND[1]:
                misses.append(f"{case.name}: bench a1 {result['a1']:.4f} V against timed {with_tail:.4f} V ({ratio:.2f})")
    assert not misses, "\n".join(misses)
