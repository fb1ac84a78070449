"""Strike cases of the 11T cell: legal nodes and polarities, onsets and window ends."""

from dataclasses import dataclass

# a1 touches only p+ diffusion and a2 only n+, so each can be struck one way only
POLARITIES = {"a1": (1,), "a2": (-1,), "d": (1, -1), "db": (1, -1)}

# strike onsets before the read's wordline 50% rise (ns), and the hold case
ONSETS = (1.0, 0.5, 0.2)
HOLD = "hold"

# the 1.0 ns onset has delivered 99% of its charge by the wordline's rise, the later ones have not
RESTORED_ONSETS = (1.0,)

# hold: the strike comes this long after the release of a refresh for another row (ns)
HOLD_AFTER_REFRESH = 5.0

# refresh interval (ns): with no refresh at all, the shortest time from a hold strike to a flip was
# 1350.5 ns (a2n_s0 at sf 125 C on the extracted cell of d5d5d18, doc/strike_study.rst), and every
# other corner held for 50 us
T_REF = 100.0

# ends of the boost window (V)
WINDOW = {"low": {"vpp": 2.4, "vnn": -1.5}, "high": {"vpp": 2.6, "vnn": -1.7}}


class StrikeError(ValueError):
    """A strike case that the cell can't see or that the bench can't run."""


def check_strike(node, sign, state):
    """Refuse a node, polarity or state that the cell can't see."""
    if node not in POLARITIES:
        raise StrikeError(f"no strike node {node!r}; the nodes are {', '.join(POLARITIES)}")
    if sign not in (1, -1):
        raise StrikeError(f"a strike's sign is +1 or -1, not {sign!r}")
    if sign not in POLARITIES[node]:
        kind = "p+" if node == "a1" else "n+"
        way = "raise" if node == "a1" else "lower"
        raise StrikeError(f"{node} touches only {kind} diffusion, so a strike can only {way} it; "
                          f"{'+' if sign > 0 else '-'}{node} is not a legal case")
    if state not in (0, 1):
        raise StrikeError(f"a stored state is 0 or 1, not {state!r}")


@dataclass(frozen=True)
class Case:
    node: str
    sign: int
    state: int
    onset: object

    def __post_init__(self):
        check_strike(self.node, self.sign, self.state)
        if self.onset != HOLD and self.onset not in ONSETS:
            onsets = ", ".join(f"{onset:g}" for onset in ONSETS)
            raise StrikeError(f"onset {self.onset!r} is neither {HOLD!r} nor one of {onsets} ns before the wordline")

    @property
    def name(self):
        sign = "p" if self.sign > 0 else "n"
        timing = HOLD if self.onset == HOLD else f"{self.onset:g}".replace(".", "p")
        return f"{self.node}{sign}_s{self.state}_{timing}"

    @property
    def restored(self):
        """Row 2 reads this case: its charge is delivered by the wordline's rise."""
        return self.onset == HOLD or self.onset in RESTORED_ONSETS

    def describe(self):
        sign = "+" if self.sign > 0 else "-"
        timing = "in hold" if self.onset == HOLD else f"{self.onset:g} ns before the wordline"
        return f"{sign}strike on {self.node}, storing {self.state}, {timing}"


def pairs():
    return [(node, sign) for node, signs in POLARITIES.items() for sign in signs]


def main_cases():
    """The 48 cases of rows 1 and 2: six node-polarity pairs, two states, hold and three onsets."""
    return [Case(node, sign, state, onset)
            for onset in (HOLD,) + ONSETS
            for state in (0, 1)
            for node, sign in pairs()]


# The four case sets of the reviews (Strike model), each struck at events of its own sequence:
# the event that the onset is taken from and how long before it the strike starts (ns).
#   near_refresh   an unaccessed cell, around a periodic refresh's 50% rise
#   after_write    the cell just written, read next: at WCT's rise, 0.2 ns before the post-write
#                  refresh, at the wordline's fall, and 1.0, 0.5 and 0.2 ns before the read's wordline
#   write_column   an unaccessed cell of the column being written: at WCT's fall, 0.2 ns before the
#                  write's wordline rise and at it, each once with a PERIODIC inside the write
#   write_row      a half-selected cell of the written row, its bitline floating, before the write's wordline
SETS = {
    "near_refresh": (("periodic", 1.0), ("periodic", 0.5), ("periodic", 0.2), ("periodic", 0.0)),
    "after_write": (("wct_rise", 0.0), ("post_refresh", 0.2), ("wl_fall", 0.0),
                    ("read", 1.0), ("read", 0.5), ("read", 0.2)),
    "write_column": (("wct_fall", 0.0), ("write_wl", 0.2), ("write_wl", 0.0)),
    "write_row": (("write_wl", 1.0), ("write_wl", 0.5), ("write_wl", 0.2)),
}
SET_NAMES = {"near_refresh": "nr", "after_write": "aw", "write_column": "wc", "write_row": "wr"}
EVENT_NAMES = {"periodic": "pr", "wct_rise": "wctr", "post_refresh": "rf", "wl_fall": "wlf", "read": "rd",
               "wct_fall": "wctf", "write_wl": "wl"}
# the sets that are struck once without and once with a PERIODIC inside the write
PERIODIC_VARIANTS = {"write_column": (False, True)}
# restore_error_after_write reads the cases whose charge is delivered by the read's wordline rise
RESTORED_EVENTS = {("after_write", "read", 1.0)}


@dataclass(frozen=True)
class ReviewCase:
    node: str
    sign: int
    state: int
    set: str
    event: str
    lead: float
    periodic: bool = False

    def __post_init__(self):
        check_strike(self.node, self.sign, self.state)
        if self.set not in SETS:
            raise StrikeError(f"no case set {self.set!r}; the sets are {', '.join(SETS)}")
        if (self.event, self.lead) not in SETS[self.set]:
            onsets = ", ".join(f"{lead:g} ns before {event}" for event, lead in SETS[self.set])
            raise StrikeError(f"the {self.set} set has no onset {self.lead!r} ns before {self.event!r}; "
                              f"its onsets are {onsets}")
        if self.periodic not in PERIODIC_VARIANTS.get(self.set, (False,)):
            raise StrikeError(f"the {self.set} set has no case with a PERIODIC inside the write")

    @property
    def name(self):
        sign = "p" if self.sign > 0 else "n"
        return f"{self.node}{sign}_s{self.state}_{self.label}"

    @property
    def label(self):
        return onset_label(self.set, self.event, self.lead, self.periodic)

    @property
    def restored(self):
        return (self.set, self.event, self.lead) in RESTORED_EVENTS

    def describe(self):
        sign = "+" if self.sign > 0 else "-"
        at = f"{self.lead:g} ns before" if self.lead else "at"
        periodic = ", with a PERIODIC inside the write" if self.periodic else ""
        return f"{sign}strike on {self.node}, storing {self.state}, {self.set} set, {at} {self.event}{periodic}"


def onset_label(name, event, lead, periodic=False):
    """Short name of a review set's onset, such as aw_rd0p5 or wc_wl0_per."""
    lead = f"{lead:g}".replace(".", "p")
    return f"{SET_NAMES[name]}_{EVENT_NAMES[event]}{lead}{'_per' if periodic else ''}"


def review_onsets(sets=tuple(SETS)):
    """(set, event, lead, periodic) of every onset of the review sets, in case order."""
    onsets = []
    for name in sets:
        if name not in SETS:
            raise StrikeError(f"no case set {name!r}; the sets are {', '.join(SETS)}")
        for periodic in PERIODIC_VARIANTS.get(name, (False,)):
            onsets += [(name, event, lead, periodic) for event, lead in SETS[name]]
    return onsets


def review_cases(sets=tuple(SETS)):
    """The 228 cases of the four review sets: six node-polarity pairs, two states, each onset."""
    return [ReviewCase(node, sign, state, name, event, lead, periodic)
            for name, event, lead, periodic in review_onsets(sets) for state in (0, 1) for node, sign in pairs()]
