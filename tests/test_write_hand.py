# Write delay of hard11t at tt, bench against a hand estimate

import re
import time
from pathlib import Path

from virsel import ngspice

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "signoff/hard11t.spice"
BENCH = ROOT / "benches/write.sp"
BUILD = ROOT / "build/handcalc"
VDD = 1.2
STEPS = 24

HEADER = """\
{title}

.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.include ../signoff/hard11t.spice

.param vdd=1.2

* write terminals of the accessed row
Vvdd vdd 0 {{vdd}}
Vwl wl 0 {{vdd}}
Vwlb wlb 0 0
Vbl bl 0 0
Vrf rf 0 0
Vrfb rfb 0 {{vdd}}
Vwct wct 0 0
"""


def simulate(name, body, control, names):
    deck = BUILD / "decks" / f"{name}.sp"
    deck.parent.mkdir(parents=True, exist_ok=True)
    lines = [HEADER.format(title=f"{name}: hand estimate of the write of 0"), body,
             ".control", "set num_threads=1", *control, ".endc", "", ".end", ""]
    deck.write_text("\n".join(lines))
    return ngspice.run(deck, names, "tt", netlist=NETLIST, folder=BUILD / name).figures


def switching_point():
    body = """\
Xcell bl wl wlb rf rfb wct vdd 0 hard11t
Vd xcell.d 0 0
"""
    control = [
        "dc Vd 0 1.2 1m",
        "let difference = v(xcell.db) - v(xcell.d)",
        "meas dc switching when difference=0",
        'echo "v_cross = $&switching"',
    ]
    return simulate("switching", body, control, ["v_cross"])["v_cross"]


def node_d(levels):
    # Every instance has d held at the level and a1 and db held at 0 as in the stored 1.
    # Holding db keeps the Miller charge of M9 and M10 out of C_d, because db stays near 0
    # until d has passed V_cross. BL is held by a source as the 2 um driver holds it, so
    # none of the bitline is counted. The instance with WLB high has M2 off and the one
    # with WL low has both access devices off, so their currents are I(M1) - I(M3) and -I(M3).
    body = """\
Xnet bl wl wlb rf rfb wct vdd 0 hard11t
Vd_net xnet.d 0 dc {vdd} ac 1
Va1_net xnet.a1 0 0
Vdb_net xnet.db 0 0
Xm1 bl wl vdd rf rfb wct vdd 0 hard11t
Vd_m1 xm1.d 0 {vdd}
Va1_m1 xm1.a1 0 0
Vdb_m1 xm1.db 0 0
Xm3 bl 0 vdd rf rfb wct vdd 0 hard11t
Vd_m3 xm3.d 0 {vdd}
Va1_m3 xm3.a1 0 0
Vdb_m3 xm3.db 0 0
"""
    control = []
    names = []
    for index, level in enumerate(levels):
        control += [f"alter {source} dc = {level:.6f}" for source in ("Vd_net", "Vd_m1", "Vd_m3")]
        control += [
            "op",
            "let net = i(Vd_net)",
            "let m1 = i(Vd_m1)",
            "let m3 = i(Vd_m3)",
            f'echo "net_{index} = $&net"',
            f'echo "m1_{index} = $&m1"',
            f'echo "m3_{index} = $&m3"',
            # C_d comes from the AC current rather than from charging d with a known
            # current, because the access devices carry hundreds of uA at these levels.
            "ac lin 1 1meg 1meg",
            "let capacitance = -imag(i(Vd_net)) / (2 * pi * 1e6)",
            f'echo "cap_{index} = $&capacitance"',
            "destroy all",
        ]
        names += [f"{kind}_{index}" for kind in ("net", "m1", "m3", "cap")]
    figures = simulate("node_d", body, control, names)

    # a source's current flows into its positive node, so d loses -i(Vd)
    points = []
    for index, level in enumerate(levels):
        net = -figures[f"net_{index}"]
        m1 = -figures[f"m1_{index}"] + figures[f"m3_{index}"]
        m3 = figures[f"m3_{index}"]
        points.append({"level": level, "net": net, "m1": m1, "m2": net - m1 + m3, "m3": m3,
                       "cap": figures[f"cap_{index}"]})
    return points


def floor_of_d():
    # a1 is held at 0, because M6 is off while db stays below |Vtp| and a1 keeps the stored 0
    body = """\
Xfloor bl wl wlb rf rfb wct vdd 0 hard11t
Va1_floor xfloor.a1 0 0
Vdb_floor xfloor.db 0 0
"""
    control = [
        "op",
        "let floor = v(xfloor.d)",
        'echo "v_floor = $&floor"',
    ]
    return simulate("floor", body, control, ["v_floor"])["v_floor"]


def node_db(path, slope):
    # The path instance drives d against db at the slope of the path in the AC run, so C_db
    # holds the Miller charge of M9, M10 and M4 as d keeps falling. The held instance keeps d
    # still, for the record. a1 is held as for the floor, and a2 follows db through M7, so its
    # load is counted.
    body = f"""\
Xpath bl wl wlb rf rfb wct vdd 0 hard11t
Vd_path xpath.d 0 dc {{vdd}} ac {-slope:.6f}
Va1_path xpath.a1 0 0
Vdb_path xpath.db 0 dc 0 ac 1
Xheld bl wl wlb rf rfb wct vdd 0 hard11t
Vd_held xheld.d 0 dc {{vdd}}
Va1_held xheld.a1 0 0
Vdb_held xheld.db 0 dc 0 ac 1
"""
    control = []
    names = []
    for index, (level_d, level_db) in enumerate(path):
        control += [f"alter {source} dc = {level_d:.6f}" for source in ("Vd_path", "Vd_held")]
        control += [f"alter {source} dc = {level_db:.6f}" for source in ("Vdb_path", "Vdb_held")]
        control += [
            "op",
            "let net = i(Vdb_path)",
            f'echo "net_{index} = $&net"',
            "ac lin 1 1meg 1meg",
            "let capacitance = -imag(i(Vdb_path)) / (2 * pi * 1e6)",
            "let held = -imag(i(Vdb_held)) / (2 * pi * 1e6)",
            f'echo "cap_{index} = $&capacitance"',
            f'echo "held_{index} = $&held"',
            "destroy all",
        ]
        names += [f"{kind}_{index}" for kind in ("net", "cap", "held")]
    figures = simulate("node_db", body, control, names)

    # db gains what the cell pushes into the source's positive node
    return [{"d": level_d, "db": level_db, "net": figures[f"net_{index}"],
             "cap": figures[f"cap_{index}"], "held": figures[f"held_{index}"]}
            for index, (level_d, level_db) in enumerate(path)]


def average(points, key):
    """Charge per volt over equal steps, by the trapezoid rule."""
    steps = len(points) - 1
    return sum((left[key] + right[key]) / 2 for left, right in zip(points, points[1:])) / steps


def harmonic(points, key):
    """Harmonic mean over equal steps, since dt = C dV / I."""
    steps = len(points) - 1
    return steps / sum((1 / left[key] + 1 / right[key]) / 2 for left, right in zip(points, points[1:]))


def access_delay():
    # The wordline path and the row's cells are copied from the bench, so the load on
    # wl0 and wlb0 follows it. The bench starts its delay at wl0's 50% rise, and we
    # count the access devices as on once WLB has fallen to 50%, because M2 is the later.
    bench = BENCH.read_text()
    block = re.search(r"^\.subckt bench_buffer .*?^\.ends bench_buffer$", bench, re.S | re.M)
    path = re.findall(r"^(?:Vwl_in|Xwl_buffer|Xwlb_inverter_\w+) .*$", bench, re.M)
    cells = re.findall(r"^X\S+ \S+ wl0 wlb0 .* hard11t$", bench, re.M)
    assert block and len(path) == 4 and cells, "benches/write.sp has no wordline path to copy"

    loads = []
    for index in range(len(cells)):
        loads.append(f"Xload{index} bl wl0 wlb0 rf rfb wct vdd 0 hard11t")
        loads.append(f".ic v(xload{index}.d)={{vdd}} v(xload{index}.db)=0 "
                     f"v(xload{index}.a1)=0 v(xload{index}.a2)=0")
    body = "\n".join([block.group(0), *path, *loads, ""])
    control = [
        "tran 1p 1n 0 1p",
        "meas tran wl_rise when v(wl0)=0.6 rise=1",
        "meas tran wlb_fall when v(wlb0)=0.6 fall=1",
        "let access_ps = (wlb_fall - wl_rise) * 1e12",
        'echo "access_ps = $&access_ps"',
    ]
    return simulate("wordline", body, control, ["access_ps"])["access_ps"]


def test_write0_against_hand_estimate():
    start = time.monotonic()

    v_cross = switching_point()
    assert 0.3 * VDD < v_cross < 0.7 * VDD, f"inverter switching point {v_cross:.3f} V"

    levels = [VDD - (VDD - v_cross) * index / STEPS for index in range(STEPS + 1)]
    points = node_d(levels)
    for point in points:
        assert point["net"] > 0, f"d is not pulled down at {point['level']:.3f} V"
        assert point["cap"] > 0, f"no capacitance at d at {point['level']:.3f} V"

    # C by charge over the swing, I as the harmonic mean over equal steps
    swing = VDD - v_cross
    cap = average(points, "cap")
    current = harmonic(points, "net")
    discharge_ps = cap * swing / current * 1e12

    # d meets db at its floor, where the access devices and M3 balance with db low. The
    # floor does not depend on db while a1 stays at 0, so db rises until it reaches d there.
    v_meet = floor_of_d()
    assert 0 < v_meet < v_cross, f"floor of d {v_meet:.3f} V against V_cross {v_cross:.3f} V"

    # d falls from V_cross to the floor while db rises from 0, and we take the two as moving
    # in step, so every point of the path is as far along for d as for db.
    path = [(v_cross - (v_cross - v_meet) * index / STEPS, v_meet * index / STEPS)
            for index in range(STEPS + 1)]
    rises = node_db(path, (v_cross - v_meet) / v_meet)
    for rise in rises:
        assert rise["net"] > 0, f"db is not pulled up at d {rise['d']:.3f} V, db {rise['db']:.3f} V"
        assert rise["cap"] > 0 and rise["held"] > 0, f"no capacitance at db {rise['db']:.3f} V"

    # C_db by charge over the rise, I_db as the harmonic mean over equal steps of db
    cap_db = average(rises, "cap")
    cap_held = average(rises, "held")
    current_db = harmonic(rises, "net")
    rise_ps = cap_db * v_meet / current_db * 1e12

    access_ps = access_delay()
    assert 0 < access_ps < 100, f"wordline to access {access_ps:.1f} ps"
    hand_ps = access_ps + discharge_ps + rise_ps

    bench_ps = ngspice.run(BENCH, ["t_write0_ps"], "tt", netlist=NETLIST, folder=BUILD / "bench").figures["t_write0_ps"]
    ratio = bench_ps / hand_ps

    # record for the note
    print()
    print(f"V_cross = {v_cross:.4f} V")
    print(" d (V)   C_d (fF)  I(M1) (uA)  I(M2) (uA)  I(M3) (uA)  net (uA)")
    for point in points[::STEPS // 4]:
        print(f"{point['level']:6.3f}  {point['cap'] * 1e15:8.3f}  {point['m1'] * 1e6:10.1f}  "
              f"{point['m2'] * 1e6:10.1f}  {point['m3'] * 1e6:10.1f}  {point['net'] * 1e6:8.1f}")
    print(f"C_d = {cap * 1e15:.3f} fF, I = {current * 1e6:.1f} uA, discharge = {discharge_ps:.1f} ps")
    print(f"V_meet = floor of d = {v_meet:.4f} V")
    print(" d (V)  db (V)  C_db (fF)  C_db, d held (fF)  I(M9) - I(M10) (uA)")
    for rise in rises[::STEPS // 4]:
        print(f"{rise['d']:6.3f}  {rise['db']:6.3f}  {rise['cap'] * 1e15:9.3f}  {rise['held'] * 1e15:17.3f}  "
              f"{rise['net'] * 1e6:19.1f}")
    print(f"C_db = {cap_db * 1e15:.3f} fF ({cap_held * 1e15:.3f} fF with d held), "
          f"I = {current_db * 1e6:.1f} uA, rise = {rise_ps:.1f} ps")
    print(f"wordline 50% to WLB 50% = {access_ps:.1f} ps")
    print(f"hand = {access_ps:.1f} + {discharge_ps:.1f} + {rise_ps:.1f} = {hand_ps:.1f} ps, "
          f"bench t_write0_ps = {bench_ps:.1f} ps, bench/hand = {ratio:.3f}")
    print(f"run time = {time.monotonic() - start:.1f} s")

    assert 0.67 < ratio < 1.5, f"bench {bench_ps:.1f} ps against hand {hand_ps:.1f} ps"
