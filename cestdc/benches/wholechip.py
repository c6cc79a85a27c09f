# ------------------------------------------------------------------
# wholechip.py   lock point, then the whole circuit in one window
# ------------------------------------------------------------------

import math
import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from cestdc import design, measure, spice
from cestdc.spice import ROOT, SimulationError

LEVELS = ["pixel", "dll"]
CLOCK_DELAY = 0.5e-9        # first CLK rising edge
SEARCH_CONTROLS = (0.30, 0.38, 0.46, 0.55, 0.65, 0.80, 1.00)   # share of VDD, first VCTRL sweep
REFINE_POINTS = 4           # second sweep inside the bracket
SEARCH_RUN = 7 * design.PERIOD  # transient at each held VCTRL, whole periods
SETTLE_CYCLES = 6           # whole circuit from the locked state
ARRAY_LINE_LOAD = "1p"      # WIN and CLR wires across the array
LINE_DRIVE = 200            # ohm, WIN and CLR drivers
LOCAL_DRIVE = 1e3           # ohm, CKEN into the clock gate
VQ = 0.2                    # V, quench gate bias
RECOVERY = 30e-9            # s, SPAD recharge and line return after a photon
GRID_DROP = 1e-3            # V, on each rail from the replica to the farthest pixel
BREAKDOWN = 10              # V, SPAD model; the anode sits this far below ground

# ngspice 45 keeps every token that it reads from one code-model (A) line in a
# table of 512 entries with no bound (alltokens in src/xspice/mif/mif_inp2.c),
# and reads the line twice. A line of n connections fills 2 n + 17 entries;
# beyond 512 the parser writes over the variables after the table, which
# killed whole-circuit runs on a signal (design note 4.18).
A_LINE_TOKENS = 512


def a_line_tokens(connections):
    """Entries of ngspice's token table that a code-model line of `connections` nodes fills."""
    return 2 * connections + 17


# starving gates of one pixel on each bias (sixteen stages, lead-in, two
# dummies and the strobe gate's arm), each drawn as two fingers
LINE_GATES = 20
STARVING_NMOS_W = 3.2       # um, l = 0.18 um
STARVING_PMOS_W = 4.0       # um, l = 0.15 um


@dataclass
class Corner:
    name: str
    vdd: float
    header: Path
    netlist: Path
    workdir: Path

    @classmethod
    def from_environment(cls):
        try:
            return cls(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]),
                       Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                       Path(os.environ["SIGNOFF_DIR"]))
        except KeyError as missing:
            raise SimulationError(f"{missing} is not set: run this bench through signoff") from None


@dataclass
class Photon:
    label: str
    offset: float            # s, trigger time after edge 0 at the pixel, before the latency
    expect_valid: bool = True
    run: int = 0             # whole-circuit run of the bench that holds this pixel


@dataclass
class Window:
    last_edge: int
    photons: list = field(default_factory=list)



def clock_edge(cycle):
    return CLOCK_DELAY + cycle * design.PERIOD


def _head(corner, title, control=()):
    lines = [title,
             f".include {corner.header}",
             f".include {corner.netlist}"]
    lines += [f".include {ROOT}/levels/{name}.sp" for name in LEVELS]
    lines += [f".include {ROOT}/benches/models/spad_model.sp",
              ".option method=gear",
              ".control", "set num_threads=1", *control, ".endc"]
    return lines


def _supplies(corner):
    v = corner.vdd
    period = design.PERIOD
    return [f"VDD vdd 0 {v}",
            f"VCLK clk_source 0 pulse(0 {v} {CLOCK_DELAY - 25e-12:.4e} 50p 50p {period / 2 - 50e-12:.4e} {period:.4e})",
            "RCLK clk_source clk 50",
            "IREF vdd iref 5u",
            "RIREF vdd iref 10meg"]


# ------------------------------------------------------------------
# Lock point, replica line at a held VCTRL
# ------------------------------------------------------------------

BIAS_NODES = ["xdll.vbn_r", "xdll.vbp_r", "vbn", "vbp"]


def held_dll(corner, title, control, vctrl):
    """Deck lines of the DLL with its loop opened at VCTRL by a held source.

    The source takes the pump current and the array legs settle unloaded. The
    pumps' dummy nodes start at VCTRL, because the operating point otherwise
    lets the buffers rail there and they take some 50 ns to slew back.
    """
    lines = _head(corner, title, control)
    lines += _supplies(corner)
    lines += ["VRST rst 0 0",
              "XDLL clk rst iref vctrl vbn vbp vdd 0 dll",
              f"VHOLD vctrl 0 {vctrl:.5f}",
              f".ic v(xdll.vdum)={vctrl:.5f} v(xdll.vdumn)={vctrl:.5f}"]
    return lines


def _sweep(corner, stem, controls):
    """Sixteen-stage delay and settled biases at each held VCTRL, one ngspice run."""
    v = corner.vdd
    half = v / 2
    measure_from = SEARCH_RUN - 2 * design.PERIOD
    control = []
    for index, vc in enumerate(controls):
        control += [f"alter vhold = {vc:.5f}",
                    f"tran 20p {SEARCH_RUN:.4e}",
                    f"meas tran delay{index} trig v(xdll.xline.x0) val={half:.4f} fall=2 "
                    f"targ v(xdll.xline.x16) val={half:.4f} fall=2"]
        for node in BIAS_NODES:
            control.append(f"meas tran {_flat(node)}{index} avg v({node}) "
                           f"from={measure_from:.4e} to={SEARCH_RUN:.4e}")
    lines = held_dll(corner, "cestdc lock point search", control, controls[0])
    names = []
    for index in range(len(controls)):
        names += [f"delay{index}"] + [f"{_flat(node)}{index}" for node in BIAS_NODES]

    # A stage-16 edge that does not arrive within the run fails its measure.
    # That point is slower than the run, and no other figure may be missing.
    delays = [f"delay{index}" for index in range(len(controls))]
    found = _measured_run(corner, stem, lines, names, optional=delays,
                          tolerated=r"measure\s+delay\d+\s|meas tran delay\d+ .* failed!")
    return [{"vctrl": vc, "delay": found.get(f"delay{index}", math.inf),
             **{node: found[f"{_flat(node)}{index}"] for node in BIAS_NODES}}
            for index, vc in enumerate(controls)]


def lock_point(points, period=design.PERIOD):
    """VCTRL and biases at which sixteen stages span one period, interpolated between the two points around it.

    The delay falls as VCTRL rises. Points are sorted by VCTRL first, and a
    period outside the swept delays is an error.
    """
    points = sorted(points, key=lambda point: point["vctrl"])
    if len(points) < 2:
        raise measure.MeasureError("a lock point needs two sweep points or more")
    for low, high in zip(points, points[1:]):
        if math.isinf(low["delay"]) or math.isinf(high["delay"]):
            continue
        if (low["delay"] - period) * (high["delay"] - period) <= 0 and low["delay"] != high["delay"]:
            share = (low["delay"] - period) / (low["delay"] - high["delay"])
            return {name: low[name] + share * (high[name] - low[name]) for name in low}, (low, high)
    delays = ", ".join(f"{point['delay'] * 1e9:.3f}" for point in points)
    raise measure.MeasureError(f"no held VCTRL gives one period of delay (delays {delays} ns)")


def find_lock(corner):
    """Coarse and fine VCTRL sweeps on the replica line; the DLL's own lock is judged by dll_lock."""
    v = corner.vdd
    _, (low, high) = lock_point(_sweep(corner, "search_coarse", [share * v for share in SEARCH_CONTROLS]))
    step = (high["vctrl"] - low["vctrl"]) / (REFINE_POINTS + 1)
    inner = [low["vctrl"] + step * k for k in range(1, REFINE_POINTS + 1)]
    point, _ = lock_point([low, high] + _sweep(corner, "search_fine", inner))
    return _snapshot(corner, point["vctrl"])


def _snapshot(corner, vctrl):
    """Every DLL node at the end of a run held at the lock point, for the whole circuit's .ic.

    The run ends a whole number of periods after its start, so its last point
    has the clock phase of the whole circuit's first point, with the replica's
    edges in flight and the PFD in its locked state. Without them the first
    REF edge meets an empty line and the PFD pumps for a whole period.

    The clock gate and one idle pixel run alongside, and their nodes are kept
    too. Without them the whole circuit's operating point needs gmin stepping
    (the clock gate's enable latch and the pixels), and every iteration of it
    costs seconds with the DLL's .ic list in place (over an hour at ss_cold).
    """
    control = [f"tran 20p {SEARCH_RUN:.4e}", "set filetype=ascii", "write snapshot.raw"]
    lines = held_dll(corner, "cestdc locked DLL state", control, vctrl)
    lines += ["VCKEN cken 0 0",
              "XGATE clk cken clkw vdd 0 clock_gate",
              clock_load(1),
              *array_bias_load(1),
              *pixel_rails(),
              "VWIN win 0 0",
              f"VCLR clr 0 {corner.vdd}",
              *pixel(corner, 0, 1.0)]
    spice.run(write_deck(corner, "snapshot", lines), corner.workdir)
    waves = spice.read_raw_ascii(corner.workdir / "snapshot.raw")
    if "time" not in waves or abs(waves["time"][-1] - SEARCH_RUN) > 1e-12:
        raise SimulationError("the locked DLL state does not end at the end of its run")
    state = {name: float(values[-1]) for name, values in waves.items()
             if name.startswith(SNAPSHOT_PREFIXES) and "#" not in name}
    missing = [node for node in ["xdll.xline.x0", "xdll.xpfd.en", "xgate.en", "xpix0.hit", *BIAS_NODES[:2]]
               if node not in state]
    if missing:
        raise SimulationError("the locked DLL state lacks " + ", ".join(missing))
    state.update(vctrl=vctrl, vbn=float(waves["vbn"][-1]), vbp=float(waves["vbp"][-1]),
                 clkw=float(waves["clkw"][-1]))
    return state


# nodes of the snapshot that the whole circuit starts from
SNAPSHOT_PREFIXES = ("xdll.", "xgate.", "xpix0.", "xspad0.", "en0", "done0", "spad0", "q0_")
PIXEL_PREFIX = re.compile(r"^(xpix|xspad|en|done|spad|q)0(?=[._]|$)")


def pixel_state(state, index):
    """.ic entries of pixel `index`, copied from the snapshot's idle pixel 0."""
    return {PIXEL_PREFIX.sub(lambda match: match.group(1) + str(index), name): value
            for name, value in state.items() if PIXEL_PREFIX.match(name)}


def array_bias_load(pixels):
    """Starving gates and bias feeds of the array beside `pixels` simulated pixels, and the bias wires.

    The gates are real devices, so the servos carry the array's gate leakage
    in every whole-circuit run and in the snapshot it starts from. The feeds
    and capacitors are those of pixel.sp, in parallel.
    """
    rest = design.PIXELS - pixels
    gates = LINE_GATES * rest
    return [f"XRAN vbn van 0 rhigh w=0.5u l=370u m={rest}",
            f"XRAP vbp vap 0 rhigh w=0.5u l=370u m={rest}",
            f"XAN 0 van 0 0 sg13_lv_nmos w={gates * STARVING_NMOS_W:.1f}u l=0.18u ng={2 * gates}",
            f"XAP vdd vap vdd vdd sg13_lv_pmos w={gates * STARVING_PMOS_W:.1f}u l=0.15u ng={2 * gates}",
            f"XAC van vap cap_cmim w=26u l=26u m={rest}",
            f"CWN vbn 0 {design.BIAS_WIRE:.4e}",
            f"CWP vbp vdd {design.BIAS_WIRE:.4e}"]


def clock_load(pixels):
    """CLKW capacitor for the rest of the array beside `pixels` simulated pixels."""
    return f"CCLKW clkw 0 {design.clock_load_beside(pixels):.4e}"


def pixel(corner, index, t_trigger):
    """Deck lines of pixel `index` with its SPAD, on its own analog supply."""
    q = " ".join(f"q{index}_{k}" for k in range(1, 17))
    return [f"VDDA{index} vdda{index} 0 {corner.vdd - GRID_DROP}",
            f"XSPAD{index} spad{index} anode spad_model tphoton={t_trigger:.5e} vbd={BREAKDOWN}",
            f"XPIX{index} spad{index} vq clkw win clr vbn vbp en{index} done{index} {q} vdda{index} vssa pixel"]


def pixel_rails():
    """Quench gate bias, SPAD anode and the ground drop at the farthest pixel."""
    return [f"VQ vq 0 {VQ}",
            f"VANODE anode 0 {-BREAKDOWN}",
            f"VSSA vssa 0 {GRID_DROP}"]


def array_lines(win_source=(), clr_source=()):
    """WIN and CLR wires across the array from their drivers' nodes, each after its own source lines."""
    return [*win_source,
            f"RWIN win_drive win {LINE_DRIVE}",
            f"CWIN win 0 {ARRAY_LINE_LOAD}",
            *clr_source,
            f"RCLR clr_drive clr {LINE_DRIVE}",
            f"CCLR clr 0 {ARRAY_LINE_LOAD}"]


def pixels_start(state, count, held=()):
    """.ic start: the snapshot's nodes outside its idle pixel, less `held`, and `count` copies of that pixel."""
    start = {name: value for name, value in state.items() if not PIXEL_PREFIX.match(name) and name not in held}
    for index in range(count):
        start.update(pixel_state(state, index))
    return start


def clock_insertion(corner):
    """CLK to CLKW delay of the clock gate on the array's clock load."""
    v = corner.vdd
    edge = 3
    lines = _head(corner, "cestdc clock insertion")
    lines += _supplies(corner)
    lines += [f"VCKEN cken 0 {v}",
              "XGATE clk cken clkw vdd 0 clock_gate",
              clock_load(0),
              f".tran 20p {clock_edge(edge + 1):.4e}",
              f".meas tran insertion trig v(clk) val={v / 2} rise={edge} targ v(clkw) val={v / 2} rise={edge}"]
    return _measured_run(corner, "insertion", lines, ["insertion"])["insertion"]


def ic_lines(start):
    """.ic lines of eight nodes each, in name order."""
    names = sorted(start)
    return [".ic " + " ".join(f"v({name})={start[name]:.5f}" for name in names[first:first + 8])
            for first in range(0, len(names), 8)]


def write_deck(corner, stem, lines):
    deck = corner.workdir / f"{stem}.sp"
    deck.write_text("\n".join(lines + [".end"]) + "\n")
    return deck


def _measured_run(corner, stem, lines, names, optional=(), tolerated=None):
    log = spice.run(write_deck(corner, stem, lines), corner.workdir, tolerated=tolerated)
    return spice.measures(log, names, optional=optional)


def _flat(node):
    return node.replace(".", "_")


# ------------------------------------------------------------------
# Whole circuit
# ------------------------------------------------------------------

def harness_vvp(pixels):
    path = ROOT / "build" / "cosim" / f"tdc_harness_{pixels}.vvp"
    if not path.is_file():
        raise SimulationError(f"{path} is missing: run make first")
    return path


def wrdata_commands(vectors, stem, chunk=8):
    """wrdata commands of at most `chunk` vectors, and the file of each vector."""
    commands, where = [], {}
    for first in range(0, len(vectors), chunk):
        group = vectors[first:first + chunk]
        name = f"{stem}_{first // chunk}.txt"
        commands.append(f"wrdata {name} " + " ".join(group))
        for index, vector in enumerate(group):
            where[vector] = (name, index, len(group))
    return commands, where


def load_waves(workdir, where):
    cache, waves, time = {}, {}, None
    for vector, (name, index, width) in where.items():
        if name not in cache:
            cache[name] = spice.read_wrdata(workdir / name, width)
        file_time, values = cache[name]
        if time is None:
            time = file_time
        elif file_time.shape != time.shape or (file_time != time).any():
            raise SimulationError(f"{name}: time points differ from the other waveform files")
        waves[vector] = values[index]
    return time, waves


def whole_circuit(corner, window, biases, insertion, pixels_label="conversion"):
    """Run the whole circuit from the locked DLL.

    Returns edge 0, the per-pixel results, the largest excursion of VCTRL
    from the lock point and the largest excursions of VBN and VBP from their
    idle values.
    """
    v = corner.vdd
    count = len(window.photons)
    sync_cycle = SETTLE_CYCLES
    edge0 = clock_edge(sync_cycle + 1)
    t_edge0_pixel = edge0 + insertion
    t_load = clock_edge(sync_cycle + 1 + window.last_edge + 2)
    t_stop = t_load + 1.5e-9
    t_idle = (clock_edge(3), clock_edge(sync_cycle - 1))

    vectors = ["v(clkw)", "v(vctrl)", "v(vbn)", "v(vbp)"]
    for j in range(count):
        vectors += [f"v(done{j})", f"i(vdda{j})", f"v(valid{j})"]
        vectors += [f"v(code{j}_{k})" for k in range(9, -1, -1)]
    control, where = wrdata_commands(vectors, f"{pixels_label}_wave")

    lines = _head(corner, f"cestdc whole circuit, {pixels_label}", ["run", *control])
    lines += _supplies(corner)
    lines += ["VRST rst 0 0",
              f"VRSTN rst_n 0 pwl(0 {v} 0.05n {v} 0.1n 0 0.35n 0 0.4n {v})",
              f"VSYNC sync 0 pwl(0 0 {clock_edge(sync_cycle) - 1e-9:.4e} 0 "
              f"{clock_edge(sync_cycle) - 0.95e-9:.4e} {v} {clock_edge(sync_cycle) + 0.95e-9:.4e} {v} "
              f"{clock_edge(sync_cycle) + 1e-9:.4e} 0)",
              f"VTEST test 0 {v if window.last_edge == design.SHORT else 0}",
              *pixel_rails(),
              "XDLL clk rst iref vctrl vbn vbp vdd 0 dll",
              *array_bias_load(count),
              f"RCKEN cken_drive cken {LOCAL_DRIVE}",
              "XGATE clk cken clkw vdd 0 clock_gate",
              clock_load(count),
              *array_lines()]
    lines += ic_lines(pixels_start(biases, count))

    # pixels, each on its own analog supply
    digital_in = ["clk", "sync", "test", "rst_n", "clkw"]
    digital_out = ["cken_drive", "win_drive", "load", "clr_drive"] + [f"gray{k}" for k in range(5, -1, -1)]
    for j, photon in enumerate(window.photons):
        lines += pixel(corner, j, t_edge0_pixel + photon.offset)
        digital_in += [f"en{j}", f"done{j}"] + [f"q{j}_{k}" for k in range(16, 0, -1)]
        digital_out += [f"code{j}_{k}" for k in range(9, -1, -1)] + [f"valid{j}"]

    tokens = a_line_tokens(len(digital_in) + len(digital_out))
    if tokens > A_LINE_TOKENS:
        raise SimulationError(f"the co-simulated logic of {count} pixels needs {tokens} entries of "
                              f"ngspice's {A_LINE_TOKENS}-entry token table: split the pixels over more runs")
    lines += [f"ABRIDGE{k} [{name}] [d_{name}] to_logic" for k, name in enumerate(digital_in)]
    lines += [f"ACORE [{' '.join('d_' + n for n in digital_in)}] [{' '.join('d_' + n for n in digital_out)}] null core",
              f'.model core d_cosim simulation="ivlng" sim_args=["{harness_vvp(count)}"] delay=1p']
    lines += [f"AOUT{k} [d_{name}] [{name}] to_analog" for k, name in enumerate(digital_out)]
    lines += [f".model to_logic adc_bridge in_low={v / 2:.4f} in_high={v / 2:.4f} rise_delay=1p fall_delay=1p",
              f".model to_analog dac_bridge out_low=0 out_high={v} out_undef={v / 2} t_rise=50p t_fall=50p",
              f".tran 20p {t_stop:.4e}"]
    spice.run(write_deck(corner, pixels_label, lines), corner.workdir)
    time, waves = load_waves(corner.workdir, where)

    # The run's last point stands for the stop time, which the deck rounds.
    if abs(time[-1] - t_stop) > 1e-12:
        raise SimulationError(f"the run ends at {time[-1] * 1e9:.4f} ns, not at {t_stop * 1e9:.4f} ns")
    t_stop = float(time[-1])

    edges = measure.crossings(time, waves["v(clkw)"], v / 2, "rise")
    edges = edges[edges > edge0 - 1e-9]
    if edges.size == 0:
        raise SimulationError("CLKW never rose in the window")
    t_edge0 = float(edges[0])
    window_end = clock_edge(sync_cycle + 1 + window.last_edge) + 0.5e-9
    t_read = t_stop - 0.2e-9
    read = int(min(range(time.size), key=lambda n: abs(time[n] - t_read)))
    span = t_stop - (edge0 - 2e-9)

    results = []
    for j, photon in enumerate(window.photons):
        current = -waves[f"i(vdda{j})"]
        i_idle = measure.mean_current(time, current, *t_idle)
        q_window = measure.charge(time, current, edge0 - 2e-9, t_stop)
        results.append({
            "label": photon.label,
            "t_photon": t_edge0_pixel + photon.offset,
            "code": measure.bits_to_code([waves[f"v(code{j}_{k})"][read] for k in range(9, -1, -1)], v / 2),
            "valid": waves[f"v(valid{j})"][read] > v / 2,
            "strobes": measure.pulses(time, waves[f"v(done{j})"], v / 2, edge0 - 1e-9, window_end),
            "i_idle": i_idle,
            "q_conversion": q_window - i_idle * span,
            "recovered": t_edge0_pixel + photon.offset + RECOVERY <= t_stop,
            "t_edge0": t_edge0,
        })
    vctrl = waves["v(vctrl)"]
    drift = float(max(abs(vctrl.max() - biases["vctrl"]), abs(vctrl.min() - biases["vctrl"])))

    # array biases from the end of the idle interval, before the first photon
    bias_moves = {name: measure.excursion(time, waves[f"v({name})"], t_idle[1], t_stop)
                  for name in ("vbn", "vbp")}
    return t_edge0, results, drift, bias_moves


def whole_circuits(corner, window, biases, insertion, label="conversion"):
    """One whole-circuit run for each run number of the window's photons, in turn.

    Every run holds the same DLL, clock gate and array load from the same
    lock point. Results come back in the window's photon order; edge 0 is the
    first run's, the VCTRL drift and each bias excursion the largest of all runs.
    """
    runs = sorted({photon.run for photon in window.photons})
    results = [None] * len(window.photons)
    edges, drifts, moves = [], [], {"vbn": 0.0, "vbp": 0.0}
    for run in runs:
        members = [k for k, photon in enumerate(window.photons) if photon.run == run]
        part = Window(window.last_edge, [window.photons[k] for k in members])
        stem = label if len(runs) == 1 else f"{label}_{run}"
        t_edge0, part_results, drift, bias_moves = whole_circuit(corner, part, biases, insertion, stem)
        for k, result in zip(members, part_results):
            results[k] = result
        edges.append(t_edge0)
        drifts.append(drift)
        for name, move in bias_moves.items():
            if abs(move) > abs(moves[name]):
                moves[name] = move
    return edges[0], results, max(drifts), moves


def code_figures(results, t_edge0):
    """Worst code error, invalid codes, strobe counts and every code with its error.

    Each code is judged against edge 0 of its own run where the result holds
    one, and against `t_edge0` otherwise.
    """
    errors = [measure.code_errors([r["code"]], [r["t_photon"]], r.get("t_edge0", t_edge0), design.T_LAT,
                                  valid=[r["valid"]])[0] for r in results]
    out = {"code_error_lsb": measure.worst(errors),
           "invalid_codes": sum(1 for r in results if not r["valid"]),
           "strobes_min": min(r["strobes"] for r in results),
           "strobes_max": max(r["strobes"] for r in results)}
    for r, error in zip(results, errors):
        out[f"code_{r['label']}"] = r["code"]
        out[f"error_{r['label']}"] = error
    return out


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(window_factory, figures_from):
    try:
        corner = Corner.from_environment()
        insertion = clock_insertion(corner)
        biases = find_lock(corner)
        window = window_factory()
        t_edge0, results, drift, bias_moves = whole_circuits(corner, window, biases, insertion)
        figures = figures_from(window, t_edge0, results, biases, insertion)
        figures["vctrl_drift_mv"] = 1e3 * drift
        figures["vbn_excursion_mv"] = 1e3 * bias_moves["vbn"]
        figures["vbp_excursion_mv"] = 1e3 * bias_moves["vbp"]
    except (SimulationError, measure.MeasureError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    report(figures)
    return 0
