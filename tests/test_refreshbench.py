"""The refresh bench's timing figures, on waveforms drawn here with known edges."""

import pytest

from virsel import refreshbench as rb

VDD, VPP, VNN = 1.2, 2.4, -1.5
NS = 1e-9
STEP = 0.005  # ns


def ramp(points, t):
    """A piecewise-linear wave through (time in ns, level) points, held before and after."""
    if t <= points[0][0]:
        return points[0][1]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= t <= t1:
            return v0 + (v1 - v0) * (t - t0) / (t1 - t0)
    return points[-1][1]


def refresh(start, release, edge=0.2, release_edge=0.6):
    """RF and RFB asserted from start (reaching 90% of their swing edge * 0.9 later) and released
    from release, in two straight edges."""
    rf = [(start, 0.0), (start + edge, VPP), (release, VPP), (release + release_edge, 0.0)]
    rfb = [(start, VDD), (start + edge, VNN), (release, VNN), (release + release_edge, VDD)]
    return rf, rfb


def column(name="main_low", lead=0.4, hold=0.3, after_write=0.7, write_margin=0.3, periodic_release=0.3,
           stray=None, stop=20.0):
    """A column whose access refresh is at 90% `lead` ns before the read's wordline rise, released
    `hold` ns after the wordline's 90% point, and so on; stray adds one more refresh at a given time."""
    wl_read, wl_write, wl_write_fall = 3.5, 6.8, 10.5
    wl = [(0, 0), (wl_read - 0.025, 0), (wl_read + 0.025, VDD), (4.7, VDD), (4.75, 0),
          (wl_write - 0.025, 0), (wl_write + 0.025, VDD), (wl_write_fall - 0.025, VDD), (wl_write_fall + 0.025, 0)]
    wl90 = wl_read - 0.025 + 0.05 * 0.9
    wct = [(0, VDD), (6.475, VDD), (6.525, 0), (7.475, 0), (7.525, VDD)]
    access = [(0, 0), (0.475, 0), (0.525, VDD), (0.975, VDD), (1.025, 0)]
    periodic = [(0, 0), (12.475, 0), (12.525, VDD), (14.475, VDD), (14.525, 0)]

    # each refresh reaches 90% 0.18 ns after its start and 50% after 0.1 ns, and leaves 90% 0.06 ns
    # after its release starts
    access_start = wl_read - lead - 0.18
    write_start = 7.5 + after_write - 0.1
    periodic_start = 12.6
    refreshes = [(access_start, wl90 + hold - 0.06), (write_start, wl_write_fall + write_margin),
                 (periodic_start, 14.5 + periodic_release - 0.06)]
    if stray is not None:
        refreshes.append(stray)
    refreshes.sort()

    rf_points, rfb_points = [(0, 0.0)], [(0, VDD)]
    for start, release in refreshes:
        rf, rfb = refresh(start, release)
        rf_points += rf
        rfb_points += rfb

    # the second-step gates switch when RF is at VDD, halfway through each assert edge
    g2, gb2 = [(0, VPP)], [(0, VNN)]
    for start, release in refreshes:
        g2 += [(start + 0.09, VPP), (start + 0.11, 0.0), (release, 0.0), (release + 0.02, VPP)]
        gb2 += [(start + 0.09, VNN), (start + 0.11, VDD), (release, VDD), (release + 0.02, VNN)]

    table = {"time": []}
    waves = {"access": access, "periodic": periodic, "wct": wct, "wl": wl, "rf": rf_points, "rfb": rfb_points}
    columns = {f"v({key}_{name})": points for key, points in waves.items()}
    columns[f"v(xgen_{name}.rf_g2)"] = g2
    columns[f"v(xgen_{name}.rfb_g2)"] = gb2
    for key in columns:
        table[key] = []
    for current in ("vdd", "vpp", "vnn"):
        table[f"i(vgen_{current}_{name})"] = []
    table[f"v(vpp_{name})"] = []
    table[f"v(vnn_{name})"] = []
    t = 0.0
    while t <= stop + 1e-9:
        table["time"].append(t * NS)
        for key, points in columns.items():
            table[key].append(ramp(points, t))
        # 1 uA from each supply through the periodic refresh, none before
        on = 1e-6 if 12.5 <= t <= 15.5 else 0.0
        table[f"i(vgen_vdd_{name})"].append(-on)
        table[f"i(vgen_vpp_{name})"].append(-on)
        table[f"i(vgen_vnn_{name})"].append(on)
        table[f"v(vpp_{name})"].append(VPP)
        table[f"v(vnn_{name})"].append(VNN)
        t = round(t + STEP, 6)
    return table


def measured(table, name="main_low"):
    return rb.main_figures(rb.Column(table, name, VDD))


def test_figures_of_a_drawn_column():
    figures = measured(column())
    assert figures["lead_ps"] == pytest.approx(400, abs=2)
    assert figures["hold_ps"] == pytest.approx(300, abs=2)
    assert figures["after_write_ps"] == pytest.approx(700, abs=2)
    assert figures["after_write_wl_ps"] > 0
    assert figures["periodic_release_ps"] == pytest.approx(300, abs=2)
    # the second step starts as RF passes VDD, and RFB passes VSS earlier
    assert figures["step1_pct"] == pytest.approx(100, abs=2)
    # 1 uA for 3 ns from each supply, the boost levels three times over, per cell at t_ref
    assert figures["standby_pa"] == pytest.approx((1 + 3 + 3) * 3e-15 / 100e-9 / 16 * 1e12, rel=0.03)


@pytest.mark.parametrize("lead, below", [(0.299, True), (0.301, False)])
def test_lead_just_past_its_limit(lead, below):
    assert (measured(column(lead=lead))["lead_ps"] < 300) == below


@pytest.mark.parametrize("hold, below", [(-0.001, True), (0.001, False)])
def test_hold_just_past_zero(hold, below):
    assert (measured(column(hold=hold))["hold_ps"] < 0) == below


@pytest.mark.parametrize("after, inside", [(0.499, False), (0.501, True), (0.999, True), (1.001, False)])
def test_after_write_just_past_both_ends(after, inside):
    value = measured(column(after_write=after))["after_write_ps"]
    assert (500 <= value <= 1000) == inside


@pytest.mark.parametrize("margin, positive", [(0.3, True)])
def test_after_write_wordline(margin, positive):
    assert (measured(column(write_margin=margin))["after_write_wl_ps"] > 0) == positive


def test_written_wordline_falling_before_the_refresh_is_up():
    # the wordline falls 0.2 ns before the post-write refresh reaches 90%
    table = column(after_write=3.0)
    value = measured(table)["after_write_wl_ps"]
    assert value < 0


@pytest.mark.parametrize("release, above", [(0.499, False), (0.501, True)])
def test_periodic_release_just_past_its_limit(release, above):
    assert (measured(column(periodic_release=release))["periodic_release_ps"] > 500) == above


def test_a_refresh_that_never_reaches_90_percent_fails_its_rows():
    table = column()
    key = "v(rf_main_low)"
    table[key] = [min(value, 0.85 * VPP) for value in table[key]]
    figures = measured(table)
    assert figures["lead_ps"] < 0
    assert figures["hold_ps"] < 0
    assert figures["after_write_wl_ps"] < 0
    assert figures["periodic_width_ps"] == 0
    assert figures["periodic_release_ps"] > 500


def test_a_second_step_that_never_starts_gives_no_first_step_share():
    table = column()
    table["v(xgen_main_low.rfb_g2)"] = [VNN] * len(table["time"])
    assert measured(table)["step1_pct"] == 0


def test_a_refresh_in_the_write_is_a_gate_error_and_none_is_not():
    assert not rb.gate_error(rb.Column(column(), "main_low", VDD))
    stray = column(stray=(6.9, 7.2))
    assert rb.gate_error(rb.Column(stray, "main_low", VDD))


def test_a_refresh_still_up_after_the_fall_of_wct_is_a_gate_error():
    # the access refresh held until 0.6 ns after WCT falls
    table = column(hold=6.5 + 0.6 - 3.5)
    assert rb.gate_error(rb.Column(table, "main_low", VDD))


def test_release_before_the_wordline_is_up_is_an_error():
    assert not rb.release_error(rb.Column(column(), "main_low", VDD))
    assert rb.release_error(rb.Column(column(hold=-0.2), "main_low", VDD))


def test_two_refreshes_after_a_write_are_an_error():
    table = column(stray=(7.6, 7.9))
    assert rb.release_error(rb.Column(table, "main_low", VDD))


@pytest.mark.parametrize("values, expected", [([600.0, 990.0], 990.0), ([990.0, 600.0], 990.0),
                                              ([480.0, 700.0], 480.0), ([700.0, 480.0], 480.0)])
def test_nearest_to_a_limit_in_both_orders(values, expected):
    assert rb.nearest_to_limit(values) == expected


def test_figures_take_the_worse_column_in_both_orders():
    first, second = column("main_low", lead=0.35), column("main_high", lead=0.6)
    for order in ((first, second), (second, first)):
        table = dict(order[0])
        table.update({key: value for key, value in order[1].items() if key != "time"})
        found = rb.figures(table, VDD, names=["main_low", "main_high"])
        assert found["lead_ps"] == pytest.approx(350, abs=2)


def test_garbled_missing_and_short_waveform_files_fail(tmp_path):
    with pytest.raises(rb.MeasureError, match="no waveform file"):
        rb.read_table(tmp_path / "none.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time v(rf_x)\n0 0\n1e-9 abc\n")
    with pytest.raises(rb.MeasureError, match="not a number"):
        rb.read_table(garbled)
    headless = tmp_path / "headless.txt"
    headless.write_text("0 0\n1e-9 1\n")
    with pytest.raises(rb.MeasureError, match="header"):
        rb.read_table(headless)
    short = tmp_path / "short.txt"
    short.write_text("time v(rf_x)\n0 0 3\n")
    with pytest.raises(rb.MeasureError):
        rb.read_table(short)


def test_a_missing_wave_fails():
    table = column()
    del table["v(xgen_main_low.rf_g2)"]
    with pytest.raises(rb.MeasureError, match="rf_g2"):
        rb.Column(table, "main_low", VDD)


def test_the_deck_renders_every_run():
    deck = rb.render()
    for run in rb.runs():
        assert f"Xgen_{run.name} " in deck
    assert deck.count(" hard11t\n") == rb.ROWS
