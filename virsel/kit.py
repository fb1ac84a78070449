"""The SG13G2 devices that virsel draws, and SPICE number parsing."""

import re

KIT = "ihp-sg13g2"

# model name: PCell, polarity, thick oxide, least width and length in um
DEVICES = {
    "sg13_lv_nmos": {"pcell": "nmos", "type": "n", "thick": False, "wmin": 0.15, "lmin": 0.13},
    "sg13_lv_pmos": {"pcell": "pmos", "type": "p", "thick": False, "wmin": 0.15, "lmin": 0.13},
    "sg13_hv_nmos": {"pcell": "nmosHV", "type": "n", "thick": True, "wmin": 0.30, "lmin": 0.45},
    "sg13_hv_pmos": {"pcell": "pmosHV", "type": "p", "thick": True, "wmin": 0.30, "lmin": 0.40},
}

SCALE = {"": 1.0, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}

_NUMBER = re.compile(r"^\s*([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)\s*(meg|[munpfkg])?\s*$", re.IGNORECASE)


class KitError(ValueError):
    """Bad input for a kit device: the message says what and why."""


def device(model):
    if model not in DEVICES:
        known = ", ".join(sorted(DEVICES))
        raise KitError(f"unknown device '{model}' for {KIT}; known devices: {known}")
    return DEVICES[model]


def parse_number(text, what="value"):
    """A SPICE number such as '0.6u' or '0.6' as a float in the written scale."""
    if isinstance(text, (int, float)) and not isinstance(text, bool):
        return float(text)
    match = _NUMBER.match(str(text))
    if not match:
        raise KitError(f"{what}: cannot read '{text}' as a number")
    return float(match.group(1)) * SCALE[(match.group(2) or "").lower()]


def parse_um(text, what="size", need_unit=False):
    """A length in um. '0.6u' and '600n' are 0.6; a bare '0.6' is taken as um unless need_unit."""
    if isinstance(text, str) and re.search(r"[a-zA-Z]\s*$", text):
        value = parse_number(text, what)
        if not re.search(r"(u|n)\s*$", text.strip(), re.IGNORECASE):
            raise KitError(f"{what}: '{text}' is not a length (use u or n)")
        return round(value * 1e6, 6)
    if need_unit:
        raise KitError(f"{what}: '{text}' has no unit (write it as, for example, '0.6u')")
    return round(parse_number(text, what), 6)


def check_size(model, w, l, fingers=1, what="device"):
    """Refuse a width or length that the kit's PCell would draw broken or that the models reject."""
    info = device(model)
    if not isinstance(fingers, int) or isinstance(fingers, bool) or fingers < 1:
        raise KitError(f"{what}: fingers must be a whole number of at least 1, not '{fingers}'")
    finger = round(w / fingers, 6)
    if finger < info["wmin"] - 1e-9:
        raise KitError(f"{what}: finger width {finger:g} um is below the {model} minimum of {info['wmin']:g} um")
    if w < info["wmin"] - 1e-9:
        raise KitError(f"{what}: width {w:g} um is below the {model} minimum of {info['wmin']:g} um")
    if l < info["lmin"] - 1e-9:
        raise KitError(f"{what}: length {l:g} um is below the {model} minimum of {info['lmin']:g} um")
    # the PCell drops its contacts on a finger under 0.3 um that is off the 10 nm grid
    if finger < 0.3 - 1e-9 and abs(finger * 100 - round(finger * 100)) > 1e-6:
        raise KitError(f"{what}: finger width {finger:g} um is under 0.3 um and not a multiple of 10 nm")
    if abs(finger * 200 - round(finger * 200)) > 1e-6 or abs(l * 200 - round(l * 200)) > 1e-6:
        raise KitError(f"{what}: {w:g}/{l:g} um is off the kit's 5 nm grid")
    return w, l


def spice_ns(value):
    """A time in ns to 0.1 ps, without trailing zeros: 108.525 -> '108.525'."""
    text = f"{value:.4f}".rstrip("0").rstrip(".")
    return "0" if text in ("", "-0") else text


def spice_um(value):
    """0.6 -> '0.6u'."""
    return f"{value:g}u"
