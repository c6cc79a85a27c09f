# ------------------------------------------------------------------
# boundary_codes.py   photons just ahead of a capture boundary
# ------------------------------------------------------------------

import sys

from cestdc import design, measure, spice
from cestdc.benches import wholechip
from cestdc.benches.wholechip import Photon, Window

# photon times against the capture boundary, ps
OFFSETS_PS   = tuple(range(-19, 4, 2))
EDGES        = (4, design.SHORT)      # an interior CLKW edge and the window's last
RUNS         = 3

# capture boundary search, against the CLKW edge at the pixel
SEARCH_EDGE  = 3
SEARCH_LOW   = -450e-12
SEARCH_HIGH  = -100e-12
SEARCH_RUNS  = 6
SEARCH_PIXELS = 3


# ------------------------------------------------------------------
# Capture boundary
# ------------------------------------------------------------------

def narrow(low, high, early):
    """Bracket of the capture boundary from photons tried inside (low, high).

    `early` maps each tried photon time to True where the photon was strobed
    at the searched edge. Early photons must all lie before late ones.
    """
    times = sorted(early)
    flags = [early[t] for t in times]
    if any(later and not before for before, later in zip(flags, flags[1:])):
        raise measure.MeasureError("a photon strobed at the edge follows one that was not")
    for t, flag in zip(times, flags):
        if flag:
            low = max(low, t)
        else:
            high = min(high, t)
    return low, high


def _search_deck(corner, biases, insertion, tries):
    """Held DLL, running clock gate and one pixel for each tried photon time."""
    v = corner.vdd
    edge = wholechip.clock_edge(SEARCH_EDGE)
    armed = wholechip.clock_edge(1) + design.PERIOD / 2
    t_stop = edge + design.PERIOD / 2 + 0.2e-9
    vectors = ["v(clkw)"] + [f"v(done{j})" for j in range(len(tries))]
    control, where = wholechip.wrdata_commands(vectors, "search_wave")

    lines = wholechip.held_dll(corner, "cestdc capture boundary search", ["run", *control], biases["vctrl"])
    lines += [f"VCKEN cken 0 {v}",
              "XGATE clk cken clkw vdd 0 clock_gate",
              wholechip.clock_load(len(tries)),
              *wholechip.array_bias_load(len(tries)),
              *wholechip.pixel_rails(),
              *wholechip.array_lines([f"VWIN win_drive 0 pwl(0 0 {armed:.4e} 0 {armed + 50e-12:.4e} {v})"],
                                     [f"VCLR clr_drive 0 pwl(0 {v} {armed:.4e} {v} {armed + 50e-12:.4e} 0)"])]
    for j, t_rel in enumerate(tries):
        lines += wholechip.pixel(corner, j, edge + insertion + t_rel)
    # VCTRL and the pumps' dummy nodes are held by the deck's own sources
    lines += wholechip.ic_lines(wholechip.pixels_start(biases, len(tries), held=("vctrl", "xdll.vdum", "xdll.vdumn")))
    lines.append(f".tran 20p {t_stop:.4e}")
    return lines, where


def _strobed(corner, biases, insertion, tries, stem):
    """For each tried photon time, True where the pixel is strobed at the searched edge."""
    lines, where = _search_deck(corner, biases, insertion, tries)
    spice.run(wholechip.write_deck(corner, stem, lines), corner.workdir)
    time, waves = wholechip.load_waves(corner.workdir, where)
    edges = measure.crossings(time, waves["v(clkw)"], corner.vdd / 2, "rise")
    near = edges[abs(edges - wholechip.clock_edge(SEARCH_EDGE) - insertion) < 0.5e-9]
    if near.size != 1:
        raise spice.SimulationError("CLKW does not rise once at the searched edge")
    early = {}
    for j, t_rel in enumerate(tries):
        rises = measure.crossings(time, waves[f"v(done{j})"], corner.vdd / 2, "rise")
        if (rises < near[0]).any():
            raise spice.SimulationError(f"pixel {j} is strobed before the searched edge")
        early[t_rel] = bool(rises.size)
    return early


def capture_boundary(corner, biases, insertion):
    """Photon time against the CLKW edge at the pixel after which the pixel goes to the next edge."""
    low, high = SEARCH_LOW, SEARCH_HIGH
    first = _strobed(corner, biases, insertion, [low, (low + high) / 2, high], "search_0")
    if not first[low] or first[high]:
        raise measure.MeasureError("the capture boundary lies outside the searched photon times")
    low, high = narrow(low, high, first)
    for step in range(1, SEARCH_RUNS):
        tries = [low + (high - low) * k / (SEARCH_PIXELS + 1) for k in range(1, SEARCH_PIXELS + 1)]
        low, high = narrow(low, high, _strobed(corner, biases, insertion, tries, f"search_{step}"))
    return (low + high) / 2


# ------------------------------------------------------------------
# Whole circuit
# ------------------------------------------------------------------

def label(edge, offset_ps):
    side = "ahead" if offset_ps < 0 else "past"
    return f"edge{edge}_{side}{abs(offset_ps)}"


def photons(t_capture):
    """Photons about 2 ps apart around the capture boundary of each edge, eight to a run.

    A photon past the window's last capture boundary meets no later CLKW
    edge, so it lies outside the range and is judged only if it reads valid.
    """
    placed = []
    for edge in EDGES:
        for index, offset_ps in enumerate(OFFSETS_PS):
            inside = not (edge == design.SHORT and offset_ps > 0)
            placed.append(Photon(label(edge, offset_ps), edge * design.PERIOD + t_capture + offset_ps * 1e-12,
                                 expect_valid=inside, run=index % RUNS))
    return Window(design.SHORT, placed)


def figures(window, t_edge0, results, t_capture):
    judged = [r for r, p in zip(results, window.photons) if p.expect_valid or r["valid"]]
    out = wholechip.code_figures(judged, t_edge0)
    last_code = design.SHORT * design.STAGES - 1
    out["last_code_photons"] = sum(1 for r in results if r["valid"] and r["code"] == last_code)
    out["past_window_valid"] = sum(1 for r, p in zip(results, window.photons) if not p.expect_valid and r["valid"])
    out["capture_ps"] = t_capture * 1e12
    return out


def main():
    try:
        corner = wholechip.Corner.from_environment()
        insertion = wholechip.clock_insertion(corner)
        biases = wholechip.find_lock(corner)
        t_capture = capture_boundary(corner, biases, insertion)
        window = photons(t_capture)
        t_edge0, results, drift, _ = wholechip.whole_circuits(corner, window, biases, insertion, "boundary")
        found = figures(window, t_edge0, results, t_capture)
        found["vctrl_drift_mv"] = 1e3 * drift
    except (spice.SimulationError, measure.MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    wholechip.report(found)
    return 0


if __name__ == "__main__":
    sys.exit(main())
