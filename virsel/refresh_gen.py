"""The per-column refresh generator: its devices, from the sizes in sizes/refresh_gen.json."""

import argparse
import json
import sys
from dataclasses import dataclass
from pathlib import Path

from . import kit

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "sizes" / "refresh_gen.json"
PORTS = ("ACCESS", "PERIODIC", "WLSENSE", "WCT", "RF", "RFB", "VDD", "VSS", "VPP", "VNN")

LV_N, LV_P, HV_N, HV_P = "sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"

# the domain of each device decides its well in the layout: logic (thin oxide, VDD n-well),
# rf (thick oxide; its pmos in the VPP n-well, its nmos in the substrate), rfb (thick oxide; its
# pmos in the VDD n-well and its nmos in the isolated p-well at VNN)
DOMAINS = ("logic", "rf", "rfb")


class GenError(ValueError):
    """Bad sizes for the refresh generator: the message says what and why."""


@dataclass(frozen=True)
class Device:
    name: str
    drain: str
    gate: str
    source: str
    body: str
    model: str
    w: float
    l: float
    domain: str
    group: str


class Builder:
    def __init__(self):
        self.devices = []

    def add(self, name, drain, gate, source, body, model, w, l, domain, group):
        kit.check_size(model, w, l, 1, f"refresh_gen {name}")
        if any(device.name == name for device in self.devices):
            raise GenError(f"refresh_gen: device {name} is drawn twice")
        self.devices.append(Device(name, drain, gate, source, body, model, w, l, domain, group))

    def inv(self, group, a, y, size):
        self.add(f"{group}_n", y, a, "VSS", "VSS", LV_N, size["wn"], size.get("ln", 0.13), "logic", group)
        self.add(f"{group}_p", y, a, "VDD", "VDD", LV_P, size["wp"], size.get("lp", 0.13), "logic", group)

    def nor(self, group, inputs, y, size):
        # the pmos stack runs from VDD to the output, the last input nearest the output
        for index, a in enumerate(inputs):
            self.add(f"{group}_n{index + 1}", y, a, "VSS", "VSS", LV_N, size["wn"], 0.13, "logic", group)
        node = "VDD"
        for index, a in enumerate(inputs):
            out = y if index == len(inputs) - 1 else f"{group}_s{index + 1}"
            self.add(f"{group}_p{index + 1}", out, a, node, "VDD", LV_P, size["wp"], 0.13, "logic", group)
            node = out

    def nand(self, group, inputs, y, size):
        node = "VSS"
        for index, a in enumerate(inputs):
            out = y if index == len(inputs) - 1 else f"{group}_s{index + 1}"
            self.add(f"{group}_n{index + 1}", out, a, node, "VSS", LV_N, size["wn"], 0.13, "logic", group)
            node = out
        for index, a in enumerate(inputs):
            self.add(f"{group}_p{index + 1}", y, a, "VDD", "VDD", LV_P, size["wp"], 0.13, "logic", group)

    def shifter_up(self, group, a, ab, out, size):
        """To the RF domain through a current mirror: out follows a from 0 to VPP. The input nmos
        draws current only while a is high."""
        self.add(f"{group}_in", f"{group}_m", a, "VSS", "VSS", HV_N, size["win"], size["lin"], "rf", group)
        self.add(f"{group}_diode", f"{group}_m", f"{group}_m", "VPP", "VPP", HV_P, size["wd"], size["ld"], "rf", group)
        self.add(f"{group}_mirror", out, f"{group}_m", "VPP", "VPP", HV_P, size["wm"], size["ld"], "rf", group)
        self.add(f"{group}_off", out, ab, "VSS", "VSS", HV_N, size["woff"], size["loff"], "rf", group)
        # once out falls, the mirror is switched off at once instead of by its diode's slow tail
        self.add(f"{group}_reset", f"{group}_m", out, "VPP", "VPP", HV_P, size["wr"], size["lr"], "rf", group)

    def shifter_down(self, group, a, ab, out, size):
        """To the RFB domain through a current mirror: out is the inverse of a, from VDD to VNN. The
        input pmos draws current only while a is high."""
        self.add(f"{group}_in", f"{group}_m", ab, "VDD", "VDD", HV_P, size["win"], size["lin"], "rfb", group)
        self.add(f"{group}_diode", f"{group}_m", f"{group}_m", "VNN", "VNN", HV_N, size["wd"], size["ld"], "rfb", group)
        self.add(f"{group}_mirror", out, f"{group}_m", "VNN", "VNN", HV_N, size["wm"], size["ld"], "rfb", group)
        self.add(f"{group}_off", out, a, "VDD", "VDD", HV_P, size["woff"], size["loff"], "rfb", group)
        self.add(f"{group}_reset", f"{group}_m", out, "VNN", "VNN", HV_N, size["wr"], size["lr"], "rfb", group)

    def driver_up(self, group, a, y, size):
        """A thick-oxide inverter from 0 to VPP."""
        self.add(f"{group}_n", y, a, "VSS", "VSS", HV_N, size["wn"], size["ln"], "rf", group)
        self.add(f"{group}_p", y, a, "VPP", "VPP", HV_P, size["wp"], size["lp"], "rf", group)

    def driver_down(self, group, a, y, size):
        """A thick-oxide inverter from VNN to VDD."""
        self.add(f"{group}_n", y, a, "VNN", "VNN", HV_N, size["wn"], size["ln"], "rfb", group)
        self.add(f"{group}_p", y, a, "VDD", "VDD", HV_P, size["wp"], size["lp"], "rfb", group)

    def delay(self, group, a, ab, y, size):
        """The rising edge of a, delayed; y falls with a at once. Stages alternate NAND with a and
        NOR with its inverse ab, so every stage resets as soon as a falls, and only the devices on
        the rising path (the NAND's nmos and the NOR's pmos) are long."""
        stages = int(size["stages"])
        if stages < 2 or stages % 2:
            raise GenError(f"refresh_gen: {group} needs an even number of stages, not {stages}")
        node = a
        for index in range(stages):
            name = f"{group}{index + 1}"
            out = y if index == stages - 1 else f"{group}_{index + 1}"
            if index % 2 == 0:
                self.add(f"{name}_n1", f"{name}_s", node, "VSS", "VSS", LV_N, size["wn"], size["ln"], "logic", name)
                self.add(f"{name}_n2", out, a, f"{name}_s", "VSS", LV_N, size["wn"], size["ln"], "logic", name)
                self.add(f"{name}_p1", out, node, "VDD", "VDD", LV_P, size["wp"], 0.13, "logic", name)
                self.add(f"{name}_p2", out, a, "VDD", "VDD", LV_P, size["wp"], 0.13, "logic", name)
            else:
                self.add(f"{name}_p1", f"{name}_s", node, "VDD", "VDD", LV_P, size["wp"], size["lp"], "logic", name)
                self.add(f"{name}_p2", out, ab, f"{name}_s", "VDD", LV_P, size["wp"], size["lp"], "logic", name)
                self.add(f"{name}_n1", out, node, "VSS", "VSS", LV_N, size["wn"], 0.13, "logic", name)
                self.add(f"{name}_n2", out, ab, "VSS", "VSS", LV_N, size["wn"], 0.13, "logic", name)
            node = out

    def chain(self, group, a, y, size):
        """An even number of inverters; each stage's nmos and pmos may be long for delay."""
        stages = int(size["stages"])
        if stages < 2 or stages % 2:
            raise GenError(f"refresh_gen: {group} needs an even number of stages, not {stages}")
        node = a
        for index in range(stages):
            out = y if index == stages - 1 else f"{group}_{index + 1}"
            self.inv(f"{group}{index + 1}", node, out, size)
            node = out


def load(path=SIZES):
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise GenError(f"no sizes file {path}") from None
    except json.JSONDecodeError as error:
        raise GenError(f"{path}: not JSON ({error})") from None
    if data.get("cell") != "refresh_gen":
        raise GenError(f"{path} holds sizes of {data.get('cell')!r}, not of refresh_gen")
    return data["groups"]


def devices(sizes):
    def group(name):
        if name not in sizes:
            raise GenError(f"refresh_gen: the sizes give no group {name!r}")
        return {key: float(value) if key != "stages" else int(value) for key, value in sizes[name].items()}

    b = Builder()
    logic = group("logic")

    # wordline sense (a high switching threshold), WCT and its delayed rise
    b.inv("wlsense", "WLSENSE", "wl_low", group("wlsense"))
    b.inv("wlhigh", "wl_low", "wl_high", logic)
    b.inv("wctb", "WCT", "wct_b", logic)
    b.delay("wctdelay", "WCT", "wct_b", "wct_late", group("wctdelay"))
    b.nand("gate", ["WCT", "wct_late"], "blocked", logic)

    # access latch, set by ACCESS and cleared once the wordline is up
    b.nor("access1", ["wl_high", "access_b"], "access_q", logic)
    b.nor("access2", ["ACCESS", "access_q"], "access_b", logic)

    # post-write latch, set while WCT is low with the wordline up, cleared once the wordline is down
    b.nor("write1", ["wl_low", "write_b"], "write_q", logic)
    b.nor("write2", ["wct_b", "write_q"], "write_b", logic)

    # refresh request, blocked by the write gate
    b.nor("request", ["access_q", "PERIODIC", "write_q"], "request_b", logic)
    b.nor("on", ["blocked", "request_b"], "on", group("on"))
    b.inv("onb", "on", "on_b", group("buffer"))

    # the release devices have buffers of their own, so their gates don't slow the steps
    b.inv("hold", "on_b", "hold", group("buffer"))
    b.inv("release", "hold", "release", group("buffer"))

    # The first step runs until a sense gate sees RF near VDD, which sets a latch that starts the
    # second step of both lines until the request ends. RFB's first step ends before RF's at every
    # corner run. The sense gate works only while RF's first-step device is on, so a line that is
    # still being released can't start the next refresh at its second step.
    sense = group("sense_rf")
    b.add("rfsense_n1", "rfsense_s", "RF", "VSS", "VSS", HV_N, sense["wn"], sense["ln"], "rf", "rfsense")
    b.add("rfsense_n2", "rf_low", "rf_g1", "rfsense_s", "VSS", HV_N, sense["wn"], sense["ln"], "rf", "rfsense")
    b.add("rfsense_p1", "rf_low", "RF", "VPP", "VPP", HV_P, sense["wp"], sense["lp"], "rf", "rfsense")
    b.add("rfsense_p2", "rf_low", "rf_g1", "VPP", "VPP", HV_P, sense["wp"], sense["lp"], "rf", "rfsense")
    back = group("sense_back_rf")
    b.add("rfback_n", "rf_done", "rf_low", "VSS", "VSS", HV_N, back["wn"], back["ln"], "rf", "rfback")
    b.add("rfback_p", "rf_done", "on_b", "VDD", "VDD", LV_P, back["wp"], back["lp"], "logic", "rfback")
    buffer = group("buffer")
    b.nor("latch1", ["on_b", "latch_b"], "step2", group("step"))
    b.nor("latch2", ["rf_done", "step2"], "latch_b", group("step"))
    b.nor("step1", ["on_b", "step2"], "step1", group("step"))
    for step in ("step1", "step2"):
        b.inv(f"{step}b", step, f"{step}_b", buffer)
        b.inv(f"{step}q", f"{step}_b", f"{step}_q", group("buffer2"))

    # level shifters to the RF domain (0 to VPP) and the RFB domain (VNN to VDD), and the
    # thick-oxide inverters in each domain that drive the output devices
    b.shifter_up("up1", "step1_q", "step1_b", "rf_g1", group("shifter_up1"))
    b.shifter_up("up2", "step2_q", "step2_b", "up2_q", group("shifter_up2"))
    b.shifter_down("down1", "step1_q", "step1_b", "rfb_g1", group("shifter_down1"))
    b.shifter_down("down2", "step2_q", "step2_b", "down2_b", group("shifter_down2"))
    b.driver_up("rfg2", "up2_q", "rf_g2", group("driver_up"))
    b.driver_down("rfbg2", "down2_b", "rfb_g2", group("driver_down"))

    # RF: step 1 from VDD through an nmos whose gate goes to VPP, step 2 from VPP through a pmos in
    # the VPP well, released to VSS
    out = group("rf_out")
    b.add("rf_step1", "VDD", "rf_g1", "RF", "VSS", HV_N, out["w1"], out["l1"], "rf", "rf_out")
    b.add("rf_step2", "RF", "rf_g2", "VPP", "VPP", HV_P, out["w2"], out["l2"], "rf", "rf_out")
    b.add("rf_release", "RF", "release", "VSS", "VSS", HV_N, out["wr"], out["lr"], "rf", "rf_out")

    # RFB: step 1 to VSS through a pmos whose gate goes to VNN, step 2 to VNN through the isolated
    # nmos, released to VDD
    out = group("rfb_out")
    b.add("rfb_step1", "RFB", "rfb_g1", "VSS", "VDD", HV_P, out["w1"], out["l1"], "rfb", "rfb_out")
    b.add("rfb_step2", "RFB", "rfb_g2", "VNN", "VNN", HV_N, out["w2"], out["l2"], "rfb", "rfb_out")
    b.add("rfb_release", "RFB", "hold", "VDD", "VDD", HV_P, out["wr"], out["lr"], "rfb", "rfb_out")
    return b.devices


def spice(rows, source="sizes/refresh_gen.json"):
    lines = [f"* refresh_gen: per-column refresh generator, generated by virsel.refresh_gen from {source}",
             f".subckt refresh_gen {' '.join(PORTS)}"]
    for device in rows:
        lines.append(f"X{device.name} {device.drain} {device.gate} {device.source} {device.body} {device.model} "
                     f"w={device.w:g}u l={device.l:g}u ng=1")
    lines.append(".ends refresh_gen")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m virsel.refresh_gen", description=__doc__)
    parser.add_argument("--sizes", default=str(SIZES))
    parser.add_argument("--out", required=True)
    args = parser.parse_args(argv)
    try:
        rows = devices(load(args.sizes))
    except (GenError, kit.KitError) as error:
        print(f"refresh_gen: {error}", file=sys.stderr)
        return 2
    source = Path(args.sizes)
    try:
        source = source.resolve().relative_to(ROOT)
    except ValueError:
        pass
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(spice(rows, source))
    return 0


if __name__ == "__main__":
    sys.exit(main())
