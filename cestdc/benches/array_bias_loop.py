# ------------------------------------------------------------------
# array_bias_loop.py   array bias servo margin, start-up and current
# ------------------------------------------------------------------

import re
import sys

from cestdc import design, spice
from cestdc.benches import run
from cestdc.benches.wholechip import Corner
from cestdc.measure import MeasureError
from cestdc.spice import SimulationError

READY_BAND_PCT = 0.2     # array current error that counts as ready
RAMP = 1e-6              # s, supply ramp at power-up
RESET_HOLD = 20e-6       # s, VCTRL on VDD as the reset holds it
RELEASE = 0.4e-6         # s, VCTRL from VDD to the lock point after reset
RUN = 600e-6             # s, each start-up transient

# The array's 20,480 starving gates of each kind (the line's 19 cells and the
# strobe gate's arm in each of 1024 pixels) with source, drain and bulk on
# their rail, as the idle lines hold them, and the 1024 pixels' bias
# capacitors as one, all behind the pixels' bias feeds in parallel, and the
# row wires of cestdc/design.py. The probes are starving devices in
# saturation on each bias, free of mismatch.
ARRAY_LOAD = [
    "XRAN  vbn   van 0   rhigh w=0.5u l=370u m=1024",
    "XRAP  vbp   vap 0   rhigh w=0.5u l=370u m=1024",
    "XAN   0     van 0   0   sg13_lv_nmos w=65536u l=0.18u ng=40960",
    "XAP   vdd   vap vdd vdd sg13_lv_pmos w=81920u l=0.15u ng=40960",
    "XAC   van   vap cap_cmim w=832u l=832u",
    f"CWN   vbn   0   {design.BIAS_WIRE:.4e}",
    f"CWP   vbp   vdd {design.BIAS_WIRE:.4e}",
    "EQN1  gqn1  0   vbn  0   1",
    "EQN2  gqn2  0   vbnr 0   1",
    "EQP1  gqp1  0   vbp  0   1",
    "EQP2  gqp2  0   vbpr 0   1",
    "VQN1  dqn1  0   {supply/2}",
    "VQN2  dqn2  0   {supply/2}",
    "VQP1  dqp1  0   {supply/2}",
    "VQP2  dqp2  0   {supply/2}",
    "XQN1  dqn1  gqn1 0   0   sg13_lv_nmos w=3.2u l=0.18u ng=2 mm_ok=0",
    "XQN2  dqn2  gqn2 0   0   sg13_lv_nmos w=3.2u l=0.18u ng=2 mm_ok=0",
    "XQP1  dqp1  gqp1 vdd vdd sg13_lv_pmos w=4.0u l=0.15u ng=2 mm_ok=0",
    "XQP2  dqp2  gqp2 vdd vdd sg13_lv_pmos w=4.0u l=0.15u ng=2 mm_ok=0",
]

ERRORS = ["let en = 100*(i(vqn1)/(i(vqn2)+1e-15) - 1)",
          "let ep = 100*(i(vqp1)/(i(vqp2)+1e-15) - 1)",
          "let en_abs = abs(en)",
          "let ep_abs = abs(ep)"]


# ------------------------------------------------------------------
# Broken-loop copies of the cells
# ------------------------------------------------------------------

def _subckt(text, name):
    match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\b[^\n]*", text, re.M | re.S | re.I)
    if not match:
        raise SimulationError(f"the netlist holds no subckt {name}")
    return match.group(0)


def _joined(block):
    return re.sub(r"\n\+", " ", block).splitlines()


def loop_cells(netlist_text):
    """array_bias and bias_mirror with the servo inputs on ports of their own.

    The servo's input device is the one whose gate is VBN (VBP) and whose
    drain is not, which leaves out the node diode. Its gate moves to VBNS
    (VBPS), and the mirror gets a separate supply VDDA for the servo.
    """
    lines = _joined(_subckt(netlist_text, "array_bias"))
    ports = lines[0].split()[2:]
    if ports != ["VBN_R", "VBP_R", "PBIAS", "VBN", "VBP", "VDD", "VSS"]:
        raise SimulationError(f"array_bias ports changed: {' '.join(ports)}")
    out = [".subckt array_bias_loop " + " ".join(ports + ["VBNS", "VBPS"])]
    moved = {"VBN": 0, "VBP": 0}
    for line in lines[1:]:
        tokens = line.split()
        if tokens and tokens[0][0] in "Xx" and len(tokens) > 4 and tokens[2] in moved and tokens[1] != tokens[2]:
            if "mos" in line:
                moved[tokens[2]] += 1
                tokens[2] += "S"
                line = " ".join(tokens)
        out.append(line)
    if moved != {"VBN": 1, "VBP": 1}:
        raise SimulationError(f"expected one servo input on each of VBN and VBP, found {moved}")
    out[-1] = ".ends array_bias_loop"

    lines = _joined(_subckt(netlist_text, "bias_mirror"))
    head = lines[0].split()
    mirror = [" ".join([".subckt", "bias_mirror_loop"] + head[2:] + ["VDDA", "VBNS", "VBPS"])]
    found = 0
    for line in lines[1:]:
        tokens = line.split()
        if tokens and tokens[-1].lower() == "array_bias":
            nodes = tokens[1:-1]
            nodes[5] = "VDDA"
            line = " ".join([tokens[0]] + nodes + ["VBNS", "VBPS", "array_bias_loop"])
            found += 1
        mirror.append(line)
    if found != 1:
        raise SimulationError(f"bias_mirror holds {found} array_bias instances, not one")
    mirror[-1] = ".ends bias_mirror_loop"
    return "\n".join(out + [""] + mirror) + "\n"


# ------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------

def _head(corner, title):
    return [title,
            f".include {corner.header}",
            f".include {corner.netlist}",
            ".include loop_cells.sp",
            f".param supply = {corner.vdd}",
            ".option method=gear"]


def lock_and_margin_deck(corner):
    """Lock point on five replica cells, then the loop gain of each servo at it."""
    v = corner.vdd
    lines = _head(corner, "cestdc array bias loop gain")
    lines += ["VDD   vdd   0 {supply}",
              "VDDA  vdda  0 {supply}",
              "IREF  vdd   iref 5u",
              "VC    vc    0 0.6",
              "XBM   vc iref pbias vbnr vbpr vbn vbp vdd 0 vdda vbns vbps bias_mirror_loop",
              "VIN   vbns  vbn dc 0 ac 1",
              "VIP   vbps  vbp dc 0 ac 0",
              *ARRAY_LOAD,
              f"VSRC  src   0 PULSE(0 {v} 1n 50p 50p 7n 20n)",
              "RSRC  src   drv 50",
              "XMD1P drvb  drv  vdd vdd sg13_lv_pmos w=1.00u l=0.13u",
              "XMD1N drvb  drv  0   0   sg13_lv_nmos w=0.50u l=0.13u",
              "XMD2P hit   drvb vdd vdd sg13_lv_pmos w=1.00u l=0.13u",
              "XMD2N hit   drvb 0   0   sg13_lv_nmos w=0.50u l=0.13u",
              "XLEAD  hit x0 t0 q0 0 vbnr vbpr vdd 0 line_cell",
              *[f"XCELL{k} x{k - 1} x{k} t{k} q{k} 0 vbnr vbpr vdd 0 line_cell" for k in range(1, 6)],
              ".control",
              "set num_threads=1",
              "save v(x1) v(x5)",
              f"let half = {v / 2}",
              "let target = 125p",
              "let vlow = 0",
              f"let vhigh = {v}",
              "let vlast = 0",
              "let vprev = 0",
              "let speed_last = 0",
              "let speed_prev = 0",
              "let step = 0",
              "let delay = 1",
              "let vtry = 0.3",
              "while step < 12",
              "  if step = 1",
              f"    let vtry = {v - 0.3}",
              "  end",
              "  if step > 1",
              "    let vtry = (vlow + vhigh)/2",
              "    if abs(speed_last - speed_prev) > 1e-3/target",
              "      let vtry = vlast - speed_last*(vlast - vprev)/(speed_last - speed_prev)",
              "    end",
              "    if vtry <= vlow or vtry >= vhigh",
              "      let vtry = (vlow + vhigh)/2",
              "    end",
              "  end",
              "  alter @vc[dc] = $&vtry",
              "  tran 20p 5n",
              "  let ta = -1",
              "  let tb = -1",
              "  meas tran ta when v(x1)=$&half rise=1 td=0.5n",
              "  meas tran tb when v(x5)=$&half rise=1 td=0.5n",
              "  let delay = 1",
              "  if ta > 0 and tb > ta",
              "    let delay = (tb - ta)/4",
              "  end",
              "  let speed = 1/delay - 1/target",
              "  if abs(delay - target) < 0.2p",
              "    let vlast = vtry",
              "    break",
              "  end",
              "  if speed < 0",
              "    let vlow = vtry",
              "  else",
              "    let vhigh = vtry",
              "  end",
              "  let vprev = vlast",
              "  let speed_prev = speed_last",
              "  let vlast = vtry",
              "  let speed_last = speed",
              "  let step = step + 1",
              "end",
              "if abs(delay - target) > 0.2p",
              "  echo \"error: no control voltage gives 125 ps a stage\"",
              "  quit 1",
              "end",
              "alter @vc[dc] = $&vlast",
              "echo \"lock_vctrl = $&vlast\"",
              "save v(vbn) v(vbns) v(vbp) v(vbps)",
              "op",
              "ac dec 40 10 100meg",
              "let loop = -v(vbn)/v(vbns)",
              "let gain = db(loop)",
              "let phase = 180/pi*cph(loop)",
              "meas ac cross_n when gain=0 fall=last",
              "meas ac phase_n find phase at=cross_n",
              "meas ac dc_gain_n find gain at=10",
              "alter @vin[acmag] = 0",
              "alter @vip[acmag] = 1",
              "ac dec 40 10 100meg",
              "let loop = -v(vbp)/v(vbps)",
              "let gain = db(loop)",
              "let phase = 180/pi*cph(loop)",
              "meas ac cross_p when gain=0 fall=last",
              "meas ac phase_p find phase at=cross_p",
              "meas ac dc_gain_p find gain at=10",
              "quit",
              ".endc",
              ".end"]
    return lines


def startup_deck(corner, vctrl, held):
    """Power-up with VCTRL at the lock point, or held on VDD and then released."""
    lines = _head(corner, "cestdc array bias start-up")
    if held:
        control = (f"PWL(0 0 {RAMP:.3e} {{supply}} {RESET_HOLD:.3e} {{supply}} "
                   f"{RESET_HOLD + RELEASE:.3e} {vctrl:.5f})")
        start = RESET_HOLD + RELEASE
    else:
        control = f"PWL(0 0 {RAMP:.3e} {vctrl:.5f})"
        start = RAMP
    lines += [f"VDD   vdd   0 PWL(0 0 {RAMP:.3e} {{supply}})",
              f"VDDA  vdda  0 PWL(0 0 {RAMP:.3e} {{supply}})",
              f"BREF  vdd   iref I=5u*min(1, time/{RAMP:.3e})",
              f"VC    vc    0 {control}",
              "XBM   vc iref pbias vbnr vbpr vbn vbp vdd 0 vdda vbns vbps bias_mirror_loop",
              "VIN   vbns  vbn 0",
              "VIP   vbps  vbp 0",
              *ARRAY_LOAD,
              ".control",
              "set num_threads=1",
              "save i(vqn1) i(vqn2) i(vqp1) i(vqp2) i(vdda)",
              f"tran 50n {RUN:.3e} uic",
              *ERRORS,
              f"meas tran ready_n when en_abs={READY_BAND_PCT} fall=last from={start:.3e}",
              f"meas tran ready_p when ep_abs={READY_BAND_PCT} fall=last from={start:.3e}",
              f"meas tran final_n find en at={0.99 * RUN:.3e}",
              f"meas tran final_p find ep at={0.99 * RUN:.3e}",
              f"meas tran servo avg i(vdda) from={0.9 * RUN:.3e} to={0.99 * RUN:.3e}",
              "quit",
              ".endc",
              ".end"]
    return lines, start


def _write(corner, stem, lines):
    path = corner.workdir / f"{stem}.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------

def figures(corner):
    (corner.workdir / "loop_cells.sp").write_text(loop_cells(corner.netlist.read_text()))

    log = spice.run(_write(corner, "loop_gain", lock_and_margin_deck(corner)), corner.workdir)
    echoed = dict((name, float(value)) for name, value in
                  re.findall(r"^(lock_vctrl) = ([-+0-9.eE]+)", log, re.M))
    if "lock_vctrl" not in echoed:
        raise SimulationError("the lock point is missing from the log")
    gain = spice.measures(log, ["cross_n", "phase_n", "dc_gain_n", "cross_p", "phase_p", "dc_gain_p"])
    found = {"vctrl_v": echoed["lock_vctrl"],
             "phase_margin_n_deg": 180 + gain["phase_n"],
             "phase_margin_p_deg": 180 + gain["phase_p"],
             "crossover_n_khz": gain["cross_n"] * 1e-3,
             "crossover_p_khz": gain["cross_p"] * 1e-3,
             "loop_gain_n_db": gain["dc_gain_n"],
             "loop_gain_p_db": gain["dc_gain_p"]}
    found["phase_margin_deg"] = min(found["phase_margin_n_deg"], found["phase_margin_p_deg"])

    # A bias that is inside the band from the start has no falling crossing.
    for held, name in ((False, "powerup"), (True, "release")):
        lines, start = startup_deck(corner, found["vctrl_v"], held)
        log = spice.run(_write(corner, name, lines), corner.workdir,
                        tolerated=r"measure\s+ready_[np]\s|meas tran ready_[np] .* failed!|ready_[np].*out of interval")
        values = spice.measures(log, ["ready_n", "ready_p", "final_n", "final_p", "servo"],
                                optional=("ready_n", "ready_p"))
        for side in "np":
            if abs(values[f"final_{side}"]) > READY_BAND_PCT:
                raise MeasureError(f"{name}: the {side.upper()} array bias is {values[f'final_{side}']:.3f}% "
                                   f"off at the end of the run")
        ready = max(values.get("ready_n", start), values.get("ready_p", start)) - start
        found[f"{name}_ready_us"] = ready * 1e6
        if not held:
            found["servo_current_ua"] = -values["servo"] * 1e6
    return found


def main(argv=None):
    return run("array_bias_loop", lambda: figures(Corner.from_environment()))


if __name__ == "__main__":
    sys.exit(main())
