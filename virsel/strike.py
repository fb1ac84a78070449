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

# refresh interval until the strike study sets it (ns)
T_REF = 100.0

# ends of the boost window (V)
WINDOW = {"low": {"vpp": 2.4, "vnn": -1.5}, "high": {"vpp": 2.6, "vnn": -1.7}}


class StrikeError(ValueError):
    """A strike case that the cell can't see or that the bench can't run."""


@dataclass(frozen=True)
class Case:
    node: str
    sign: int
    state: int
    onset: object

    def __post_init__(self):
        if self.node not in POLARITIES:
            raise StrikeError(f"no strike node {self.node!r}; the nodes are {', '.join(POLARITIES)}")
        if self.sign not in (1, -1):
            raise StrikeError(f"a strike's sign is +1 or -1, not {self.sign!r}")
        if self.sign not in POLARITIES[self.node]:
            kind = "p+" if self.node == "a1" else "n+"
            way = "raise" if self.node == "a1" else "lower"
            raise StrikeError(f"{self.node} touches only {kind} diffusion, so a strike can only {way} it; "
                              f"{'+' if self.sign > 0 else '-'}{self.node} is not a legal case")
        if self.state not in (0, 1):
            raise StrikeError(f"a stored state is 0 or 1, not {self.state!r}")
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
