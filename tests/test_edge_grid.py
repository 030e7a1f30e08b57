from ovphi import edge_grid

TAU = 1e-6
TEDGE = 1e-9
SPACING = edge_grid.SPACING_PS * 1e-12


def test_committed_grid_is_the_generators():
    assert edge_grid.OUT.read_text() == edge_grid.text()


def test_energy_bench_includes_the_grid():
    deck = (edge_grid.ROOT / "benches" / "energy.sp").read_text()
    assert ".include edge_grid.inc" in deck.splitlines()


def test_points_rise_over_three_tau():
    times = edge_grid.times(TAU, TEDGE)
    assert times[0] == 0.0
    assert times[-1] == 3 * TAU
    assert all(later > earlier for earlier, later in zip(times, times[1:]))


def test_grid_ends_at_the_level_it_starts_from():
    lines = edge_grid.text().splitlines()
    assert lines[lines.index("VGRID edge_grid 0 PWL(") + 1] == "+ 0 0"
    assert lines[lines.index("+ ) r=0") - 1] == "+ {3*tau} 0"


def widest_gap(start, stop, times):
    edges = [start, *[time for time in times if start < time < stop], stop]
    return max(later - earlier for earlier, later in zip(edges, edges[1:]))


def test_switched_edges_and_two_ns_after_are_covered():
    times = edge_grid.times(TAU, TEDGE)
    for centre in (TAU / 2, 3 * TAU / 2, 5 * TAU / 2):
        assert widest_gap(centre - TEDGE / 2, centre + TEDGE / 2 + 2e-9, times) <= SPACING * 1.001


def test_switched_outputs_get_a_growing_tail():
    times = edge_grid.times(TAU, TEDGE)
    start = TAU / 2 - TEDGE / 2 - 0.2e-9
    tail = [time - start for time in times if start + 3.2e-9 <= time < start + 400e-9]
    assert abs(tail[0] - 3.2e-9) < 1e-15
    assert all(later / earlier <= edge_grid.TAIL_RATIO * 1.001 for earlier, later in zip(tail, tail[1:]))


def test_static_edges_and_two_ns_after_are_covered():
    # the step's edges run from 2 tau - tedge to 2 tau, once every three tau
    times = edge_grid.times(TAU, TEDGE)
    assert widest_gap(2 * TAU - TEDGE, 2 * TAU + 2e-9, times) <= SPACING * 1.001


def test_ramps_are_left_to_the_step_count():
    times = edge_grid.times(TAU, TEDGE)
    assert not [time for time in times if 0 < time < TAU / 2 - 5e-9]
    assert not [time for time in times if TAU / 2 + 500e-9 < time < 3 * TAU / 2 - 5e-9]
