# Block simulations that set the model's parameters

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "post"))
sys.path.insert(0, str(ROOT / "benches"))
import devices  # noqa: E402
import sense  # noqa: E402

NOMINAL_VDD = 1.8
ENROLL_TEMP = 27.0
READ_TEMPS = (-40.0, 27.0, 110.0)
AMPLIFY_NS = 80.0
AC_LOW_HZ = 1e3
AC_HIGH_HZ = 1e8

# Output at code 0 beyond this share of the supply means a latched amplify state
LATCHED_FRACTION = 0.1
NOISE_LOW_HZ = 1.0
NOISE_HIGH_HZ = 6.25e6

# Triggered searches, in volts at the sense amplifier input. Enrollment starts from the
# DC balance point of the amplify state, a read from the enrollment's own point moved
# as far as the DC point moved.
SPAN = 0.128
RESOLUTION = 0.125e-3
ENROLL_SHIFT = -0.25e-3
ENROLL_STEP = 0.5e-3
READ_STEP = 0.125e-3

# Operating points of the DC search
DC_LINEAR = 0.2
DC_CLOSE = 1e-3
DC_POINTS = 24


class SimulationError(RuntimeError):
    pass


class Corner:
    """The corner that sign-off names in the environment of a command bench."""

    def __init__(self, environment=None):
        environment = os.environ if environment is None else environment
        try:
            self.name = environment["SIGNOFF_CORNER"]
            self.vdd = float(environment["SIGNOFF_VDD"])
            self.temp = float(environment["SIGNOFF_TEMP"])
            self.header = environment["SIGNOFF_HEADER"]
            self.netlist = environment["SIGNOFF_NETLIST"]
            self.folder = Path(environment["SIGNOFF_DIR"])
        except KeyError as error:
            raise SimulationError(f"{error.args[0]} is not set; run this under signoff") from error
        except ValueError as error:
            raise SimulationError(f"corner supply or temperature is not a number: {error}") from error
        for path in (self.header, self.netlist):
            if not Path(path).is_file():
                raise SimulationError(f"{path} is missing")


def run_ngspice(folder, name, text):
    """Write a deck, run it in batch mode and return its log, failing on any error."""
    deck = Path(folder) / f"{name}.sp"
    deck.write_text(text)
    log = Path(folder) / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT, timeout=1800)
    output = log.read_text(errors="replace")
    bad = [line for line in output.splitlines()
           if re.search(r"\berror\b|failed|singular|timestep too small|no convergence", line, re.I)
           and "Warning" not in line]
    if result.returncode != 0 or bad:
        detail = bad[0] if bad else f"exit {result.returncode}"
        raise SimulationError(f"{deck}: {detail}")
    return output


def printed(output, name):
    """Return the last value that a deck printed as 'name = value'."""
    matches = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", output, re.M)
    if not matches:
        raise SimulationError(f"the deck printed no {name}")
    try:
        value = float(matches[-1])
    except ValueError as error:
        raise SimulationError(f"{name} = {matches[-1]} is not a number") from error
    if not math.isfinite(value):
        raise SimulationError(f"{name} is not finite")
    return value


def supplies(vdd):
    return f"""Vdd vdd 0 {vdd}
Vlogic vdd_logic 0 {vdd}
Vref vref_src 0 0.4
Rref vref_src vref 1k
"""


def set_supplies(vdd, names):
    return "\n".join(f"alter {name} dc = {vdd}" for name in names)


def block_header(corner, seed=None, mismatch=False):
    """Title, kit header, mismatch switch and cells of a deck of the whole block."""
    lines = ["* PUF block model parameters"]

    # The first seed option wins in ngspice, so a sample's own seed goes ahead of the header's.
    if seed is not None:
        lines.append(f".option seed={seed}")
    lines.append(f".include {corner.header}")
    if mismatch:
        lines.append(".param MC_MM_SWITCH=1")
    lines.append(f".include {corner.netlist}")
    for level in LEVELS:
        lines.append(f".include {level}")
    return "\n".join(lines) + "\n"


# Amplify state of cell r4c0 through the drawn slice, with pre-selection sources
AMPLIFY_STATE = """
Vsign sign_in 0 {sign}
Vmag0 mag0_in 0 {mag0}
Vmag1 mag1_in 0 {mag1}
Vmag2 mag2_in 0 {mag2}
Xb_sign sign_in 0 0 vdd_logic vdd_logic psel_sign sky130_fd_sc_hd__buf_2
Xb_mag0 mag0_in 0 0 vdd_logic vdd_logic psel_mag0 sky130_fd_sc_hd__buf_2
Xb_mag1 mag1_in 0 0 vdd_logic vdd_logic psel_mag1 sky130_fd_sc_hd__buf_2
Xb_mag2 mag2_in 0 0 vdd_logic vdd_logic psel_mag2 sky130_fd_sc_hd__buf_2
Xb_high vdd_logic 0 0 vdd_logic vdd_logic high sky130_fd_sc_hd__buf_2
Xb_low 0 0 0 vdd_logic vdd_logic low sky130_fd_sc_hd__buf_2
xbias vref ref_p_bias ref_n tail psel_sign psel_mag0 psel_mag1 psel_mag2 low vdd 0 puf_bias
Vin ref_p ref_p_bias dc 0 ac {vin_ac}
xcore ref_p ref_n tail
+ low low low low high low low low low low low low
+ high low low low high low low dout vdd 0 puf_core
Xb_dout dout 0 0 vdd_logic vdd_logic dout_buf sky130_fd_sc_hd__buf_2
.nodeset v(xcore.xlatch.q)=0 v(xcore.xlatch.qb)={vdd}
"""

# The levels above the drawn cells, which a deck includes itself
LEVELS = [ROOT / "ip" / "puf_core.spice", ROOT / "ip" / "puf_bias.spice"]


def pair_gm(corner, deck):
    """Return the probe of the gm of pair r4c0's p side, found by its terminals in the deck's netlists."""
    model = "sky130_fd_pr__nfet_01v8"
    try:
        found = devices.bench_devices([corner.netlist] + LEVELS, deck)
    except devices.DeviceError as error:
        raise SimulationError(str(error)) from error
    paths = devices.find(found, model, "ref_p", ["xcore.xrows.r4c0_drain_p", "tail"])
    if len(paths) != 1:
        raise SimulationError(f"{len(paths)} devices match the p side of pair r4c0")
    return f"@{devices.probe(paths[0], model)}[gm]"


def code_levels(code, vdd):
    """Logic levels of the sign and magnitude sources for a code from -7 to +7."""
    magnitude = abs(code)
    return {
        "sign": vdd if code > 0 else 0.0,
        "mag0": vdd if magnitude & 1 else 0.0,
        "mag1": vdd if magnitude & 2 else 0.0,
        "mag2": vdd if magnitude & 4 else 0.0,
    }


def set_code(code, vdd):
    levels = code_levels(code, vdd)
    return "\n".join(f"alter V{name} dc = {level}" for name, level in levels.items())


def net_conductance_us(impedance_low):
    """G of one side from the differential impedance low down, 1/G for half an ampere each way."""
    if not impedance_low > 0:
        raise SimulationError(f"differential impedance {impedance_low:g} Ohm is not positive")
    return 1e6 / impedance_low


def side_capacitance_ff(impedance_high, frequency):
    """C of one side from the differential impedance high up, 1/(2 pi f C) for half an ampere each way."""
    if not impedance_high > 0:
        raise SimulationError(f"differential impedance {impedance_high:g} Ohm is not positive")
    return 1e15 / (2.0 * math.pi * frequency * impedance_high)


def pre_selection_step(forced_plus7_mv, forced_minus7_mv):
    """The step of one code, from the forced offsets of codes +7 and -7, 14 steps apart."""
    step = (forced_plus7_mv - forced_minus7_mv) / 14.0
    if not step > 0:
        raise SimulationError(f"codes +7 and -7 force {forced_plus7_mv:g} and {forced_minus7_mv:g} mV, "
                              "so the step is not positive")
    return step


def small_signal(corner, codes=(5, -5), refuse_latched=True):
    """Return gm of the pair, G and C of one side, the DC gain's offset and forced offsets at the corner.

    An operating point that has latched at code 0 has no small-signal gain. It
    is refused unless the caller compares its prediction with a transient.

    gm comes from the operating point of the pair r4c0. An AC current of half an
    ampere into one sense node and out of the other gives 1/G volts low down and
    1/(2 pi f C) high up.
    """
    deck = block_header(corner) + supplies(corner.vdd)
    deck += AMPLIFY_STATE.format(vin_ac=0, vdd=corner.vdd, **code_levels(0, corner.vdd))
    deck += """
Itest_n 0 xcore.sens_n dc 0 ac 0.5
Itest_p xcore.sens_p 0 dc 0 ac 0.5

.control
set num_threads=1
op
let pair_gm_us = 1e6 * {gm}
let output_dc_mv = 1e3 * (v(xcore.sens_n) - v(xcore.sens_p))
let sense_cm_v = 0.5 * (v(xcore.sens_p) + v(xcore.sens_n))
print pair_gm_us output_dc_mv sense_cm_v
ac dec 10 1k 100meg
let output = v(xcore.sens_n) - v(xcore.sens_p)
meas ac low find vr(output) at={low_hz}
meas ac high find vm(output) at={high_hz}
let impedance_low = low
let impedance_high = high
print impedance_low impedance_high
""".format(gm=pair_gm(corner, deck), low_hz=f"{AC_LOW_HZ:g}", high_hz=f"{AC_HIGH_HZ:g}")
    for code in codes:
        label = f"{'plus' if code > 0 else 'minus'}{abs(code)}"
        deck += set_code(code, corner.vdd) + "\nop\n"
        deck += f"let forced_{label}_mv = 1e3 * (v(ref_p) - v(ref_n))\nprint forced_{label}_mv\n"
    deck += ".endc\n.end\n"
    output = run_ngspice(corner.folder, "small_signal", deck)
    values = {name: printed(output, name) for name in ("pair_gm_us", "output_dc_mv")}
    values["net_g_us"] = net_conductance_us(printed(output, "impedance_low"))
    values["side_c_ff"] = side_capacitance_ff(printed(output, "impedance_high"), AC_HIGH_HZ)
    values["latched"] = abs(values["output_dc_mv"]) > LATCHED_FRACTION * 1e3 * corner.vdd
    if values["latched"] and refuse_latched:
        raise SimulationError(f"the amplify state's operating point is latched ({values['output_dc_mv']:.1f} mV "
                              "between the sense nodes at code 0), so it has no small-signal gain")
    for code in codes:
        label = f"{'plus' if code > 0 else 'minus'}{abs(code)}"
        values[f"forced_{label}_mv"] = printed(output, f"forced_{label}_mv")
    return values


def noise_and_step(corner):
    """Return input-referred noise at enrollment and at each read temperature, and the pre-selection step.

    Enrollment is at 27 C and the nominal supply. Reads are at the corner's
    supply. The step is the forced offset of codes +7 and -7 over 14 at enrollment.
    """
    deck = block_header(corner) + supplies(NOMINAL_VDD)
    deck += AMPLIFY_STATE.format(vin_ac=1, vdd=NOMINAL_VDD, **code_levels(0, NOMINAL_VDD))
    deck += "\n.control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\noption numdgt=7\n"

    # Enrollment: noise, then the forced offsets of the end codes
    deck += f"option temp = {ENROLL_TEMP}\n"
    deck += "noise v(xcore.sens_n, xcore.sens_p) Vin dec 50 1 10meg\nsetplot noise1\n"
    deck += "wrdata noise_enroll.txt inoise_spectrum\n"
    for code in (7, -7):
        label = "plus7" if code > 0 else "minus7"
        deck += set_code(code, NOMINAL_VDD) + "\nop\n"
        deck += f"let forced_{label}_mv = 1e3 * (v(ref_p) - v(ref_n))\nprint forced_{label}_mv\n"
    deck += set_code(0, NOMINAL_VDD) + "\n"

    # Reads at the corner's supply
    deck += set_supplies(corner.vdd, ("Vdd", "Vlogic")) + "\n"
    for index, temp in enumerate(READ_TEMPS):
        deck += f"option temp = {temp}\n"
        deck += f"noise v(xcore.sens_n, xcore.sens_p) Vin dec 50 1 10meg\nsetplot noise{2 * index + 3}\n"
        deck += f"wrdata noise_read{index}.txt inoise_spectrum\n"
    deck += ".endc\n.end\n"
    output = run_ngspice(corner.folder, "noise_step", deck)

    def rms_mv(name):
        frequency, density = sense.read_spectrum(corner.folder / name)
        return 1e3 * sense.integrated_rms(frequency, density, NOISE_LOW_HZ, NOISE_HIGH_HZ)

    step = pre_selection_step(printed(output, "forced_plus7_mv"), printed(output, "forced_minus7_mv"))
    return {
        "enroll_noise_mv": rms_mv("noise_enroll.txt"),
        "read_noise_mv": {temp: rms_mv(f"noise_read{index}.txt") for index, temp in enumerate(READ_TEMPS)},
        "step_mv": step,
    }


# One cell behind a straight and a crossed column switch, as in the offsets bench.
# The phase waveforms are scaled to the logic supply, which a sample changes. Their DC
# values hold the amplify state for operating points.
SAMPLE_CIRCUIT = """
Vpre pre_unit 0 dc 1 pwl(0 0 10n 0 10.1n 1)
Vtrig trig_unit 0 dc 0 pwl(0 0 90n 0 90.1n 1)
Vcapture capture_unit 0 dc 0 pwl(0 0 90n 0 90.1n 1 95n 1 95.1n 0)
Bpre pre_n_in 0 v = v(vdd_logic) * v(pre_unit)
Btrig trig_in 0 v = v(vdd_logic) * v(trig_unit)
Bcapture capture_in 0 v = v(vdd_logic) * v(capture_unit)
Vstraight straight_in 0 {vdd}
Vcrossed crossed_in 0 0
Xb_pre pre_n_in 0 0 vdd_logic vdd_logic pre_n sky130_fd_sc_hd__buf_2
Xb_trig trig_in 0 0 vdd_logic vdd_logic trig sky130_fd_sc_hd__buf_2
Xb_capture capture_in 0 0 vdd_logic vdd_logic capture sky130_fd_sc_hd__buf_2
Xb_straight straight_in 0 0 vdd_logic vdd_logic select_straight sky130_fd_sc_hd__buf_2
Xb_crossed crossed_in 0 0 vdd_logic vdd_logic select_crossed sky130_fd_sc_hd__buf_2
Xb_high vdd_logic 0 0 vdd_logic vdd_logic high sky130_fd_sc_hd__buf_2
Xb_low 0 0 0 vdd_logic vdd_logic low sky130_fd_sc_hd__buf_2
xbias vref ref_p_bias ref_n tail low low low low low vdd 0 puf_bias
Vin ref_p ref_p_bias dc 0
xcell col_p col_n ref_p ref_n tail high 0 cell_drain_p cell_drain_n puf_cell
{rows}
xstraight col_p col_n sens_p sens_n select_straight 0 puf_colsw
xcrossed col_n col_p sens_p sens_n select_crossed 0 puf_colsw
xidle1 tail tail sens_p sens_n low 0 puf_colsw
xidle2 tail tail sens_p sens_n low 0 puf_colsw
xsa sens_p sens_n pre_n trig vdd 0 puf_sa
xlatch sens_p sens_n capture dout vdd 0 puf_latch
Xb_dout dout 0 0 vdd_logic vdd_logic dout_buf sky130_fd_sc_hd__buf_2
Cw_col_p col_p 0 3f
Cw_col_n col_n 0 3f
Cw_sens_p sens_p 0 3f
Cw_sens_n sens_n 0 3f
Cw_ref_p ref_p 0 15f
Cw_ref_n ref_n 0 15f
Cw_tail tail 0 15f
Cw_dout dout 0 5f
"""

# DC balance point of the amplify state in ngspice's control language: bisection, then
# Newton steps once the output is within DC_LINEAR of balance. The state lives in shell
# variables because every analysis opens a new plot.
DC_SEARCH = """
let probe = {start}
set probe = "$&probe"
let low = -{span}
set low = "$&low"
set high = {span}
set have_last = 0
set points = 0
set found = 0
while $found = 0
  let vin = {polarity} * $probe
  set vin = "$&vin"
  alter Vin dc = $vin
  op
  let output = v(sens_n) - v(sens_p)
  set output = "$&output"
  let points = $points + 1
  set points = "$&points"
  let above = $output
  if above > 0
    set high = $probe
  else
    set low = $probe
  end
  let outside = abs($output) - {linear}
  if $have_last = 1
    if outside < 0
      let slope = ($output - $last_output) / ($probe - $last)
      set slope = "$&slope"
    end
  end
  set last = $probe
  set last_output = $output
  set have_last = 1
  let next = ($low + $high) / 2
  let rising = $slope
  if outside < 0
    if rising > 0
      let next = $probe - $output / $slope
    end
  end
  let inside = (next - $low) * ($high - next)
  if inside <= 0
    let next = ($low + $high) / 2
  end
  set probe = "$&next"
  * Accept a point near balance only once a slope has been measured, so that a
  * search whose first point lands there takes another before it ends
  let near = abs($output) - {close}
  if near < 0
    let rising = $slope
    if rising > 0
      set found = 1
    end
  end
  let width = $high - $low - 1e-4
  if width < 0
    set found = 1
  end
  if $points > {limit}
    echo "error: no DC balance point of {name} in {limit} operating points"
    set found = 1
  end
end
let rising = $slope
if rising <= 0
  echo "error: the output of {name} does not rise through its DC balance point"
  set slope = 1
end
let balance = $last - $last_output / $slope
set {name} = "$&balance"
"""

# Triggered search: a read on the grid point nearest the start, then steps away from it
# that double until the bit changes, then bisection to the resolution. Phases: 0 start,
# 1 widen, 2 bisect, 3 done. The grid is that of a bisection over the whole span, so a
# search ends on the same pair of reads.
TRIGGERED_SEARCH = """
let probe = {resolution} * (floor(({center}) / {resolution} - {grid} + 0.5) + {grid})
set probe = "$&probe"
set step = {step}
set phase = 0
while $phase < 3
  let vin = {polarity} * $probe
  set vin = "$&vin"
  alter Vin dc = $vin
  tran 2n 100n
  let output = v(sens_n) - v(sens_p)
  meas tran bit find v(dout) at=98n
  meas tran out90 find output at=90n
  echo "{word} $vin $&bit $&out90" >> sample_trace.txt
  let above = bit - {half}
  if above > 0
    set high = $probe
  else
    set low = $probe
  end
  if $phase = 0
    if above > 0
      set direction = -1
    else
      set direction = 1
    end
    let probe = $probe + $direction * $step
    set probe = "$&probe"
    set phase = 1
  else
    if $phase = 1
      let beyond = $direction * above
      if beyond < 0
        let step = 2 * $step
        set step = "$&step"
        let probe = $probe + $direction * $step
        set probe = "$&probe"
      else
        set phase = 2
      end
    end
    if $phase = 2
      let width = $high - $low - 1.5 * {resolution}
      if width < 0
        set phase = 3
      else
        let probe = ($low + $high) / 2
        set probe = "$&probe"
      end
    end
  end
  let outside = abs($probe) - {span}
  if outside > 0
    echo "error: no balance point of {word} within {span} V of zero"
    set phase = 3
  end
end
let balance = ($low + $high) / 2
set {word} = "$&balance"
"""


def dc_search(name, polarity, start):
    return DC_SEARCH.format(name=name, polarity=polarity, start=start, span=SPAN, linear=DC_LINEAR,
                            close=DC_CLOSE, limit=DC_POINTS)


def triggered_search(word, polarity, center, grid, step, vdd):
    return TRIGGERED_SEARCH.format(word=word, polarity=polarity, center=center, grid=grid, step=step,
                                   resolution=RESOLUTION, span=SPAN, half=vdd / 2)


def switch_to(crossed, vdd):
    return f"alter Vstraight dc = {0 if crossed else vdd}\nalter Vcrossed dc = {vdd if crossed else 0}\n"


def same_as_enrollment(corner, temp):
    """A read at the enrollment's temperature and supply is the enrollment's own simulation."""
    return temp == ENROLL_TEMP and corner.vdd == NOMINAL_VDD


def sample_deck(corner, seed):
    """Deck of one mismatch sample: triggered balance points at enrollment and at every read temperature.

    Every point is referred to the sense amplifier input. Enrollment starts each
    search from the DC balance point of the amplify state, the crossed one moved
    by the straight point's own move from DC. A read starts from the
    enrollment's point, moved as far as the DC point moved since enrollment.
    """
    rows = "\n".join(f"xr{row} col_p col_n ref_p ref_n tail low 0 r{row}_drain_p r{row}_drain_n puf_cell"
                     for row in range(1, 12))
    deck = block_header(corner, seed=seed, mismatch=True) + supplies(NOMINAL_VDD)
    deck += SAMPLE_CIRCUIT.format(vdd=NOMINAL_VDD, rows=rows)
    return deck + sample_control(corner) + ".end\n"


def sample_control(corner):
    """Control section of a sample deck: every search, in the order that the points depend on each other."""
    # Every operating point of the sample deck needs gmin stepping, so it starts there
    deck = "\n.control\nset num_threads=1\noption noopiter\nsave v(sens_p) v(sens_n) v(dout)\n"
    deck += "echo > sample_trace.txt\nset slope = 0\n"

    # Enrollment at 27 C and the nominal supply
    # Reads lie on the grid of the bisections that these searches replaced: multiples of
    # the resolution straight, and half a step off them crossed.
    deck += f"option temp = {ENROLL_TEMP}\n"
    deck += switch_to(False, NOMINAL_VDD)
    deck += dc_search("dc_straight", 1, "0")
    deck += triggered_search("trig_enroll_straight", 1, f"$dc_straight + {ENROLL_SHIFT}", 0, ENROLL_STEP,
                             NOMINAL_VDD)
    deck += switch_to(True, NOMINAL_VDD)
    deck += dc_search("dc_crossed", -1, "-$dc_straight")
    deck += triggered_search("trig_enroll_crossed", -1, "$dc_crossed + $trig_enroll_straight - $dc_straight",
                             0.5, READ_STEP, NOMINAL_VDD)

    # Reads at the corner's supply and each read temperature, from the enrollment's points
    deck += set_supplies(corner.vdd, ("Vdd", "Vlogic")) + "\n"
    for index, temp in enumerate(READ_TEMPS):
        if same_as_enrollment(corner, temp):
            continue
        deck += f"option temp = {temp}\n"
        for crossed in (False, True):
            word = "crossed" if crossed else "straight"
            deck += switch_to(crossed, corner.vdd)
            deck += dc_search(f"dc_read_{word}", -1 if crossed else 1, f"$dc_{word}")
            deck += triggered_search(f"trig_read{index}_{word}", -1 if crossed else 1,
                                     f"$trig_enroll_{word} + $dc_read_{word} - $dc_{word}",
                                     0 if crossed else 0.5, READ_STEP, corner.vdd)
    return deck + ".endc\n"


def read_trace(path):
    """Read the triggered trace: search word, raw input, dout and output before the trigger."""
    reads = []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 4 or not re.fullmatch(r"trig_(enroll|read\d)_(straight|crossed)", fields[0]):
            raise SimulationError(f"{path}: bad line {line!r}")
        try:
            vin, dout, output = (float(field) for field in fields[1:])
        except ValueError as error:
            raise SimulationError(f"{path}: bad number in {line!r}") from error
        if not all(math.isfinite(value) for value in (vin, dout, output)):
            raise SimulationError(f"{path}: value that is not finite in {line!r}")
        reads.append({"word": fields[0], "vin": vin, "dout": dout, "output": output})
    return reads


def triggered_balance(reads, word, vdd):
    """Return one search's balance point referred to the sense amplifier, in volts."""
    switch = word.rsplit("_", 1)[1]
    chosen = [dict(read, switch=switch) for read in reads if read["word"] == word]
    if not chosen:
        raise SimulationError(f"no triggered reads of {word}")
    try:
        balance, width = sense.balance_point(chosen, vdd)
    except ValueError as error:
        raise SimulationError(f"{word}: {error}") from error
    if width > RESOLUTION * (1 + 1e-6):
        raise SimulationError(f"{word}: the search ended {1e3 * width:g} mV wide, coarser than "
                              f"{1e3 * RESOLUTION:g} mV")
    return balance


def mismatch_sample(corner, seed):
    """Return the cell and sense amplifier offsets of one sample at enrollment, and their moves at each read, in mV.

    Every balance point comes from complete triggered reads, so the NMOS latch
    pair counts. A search that finds no bracket fails the sample.
    """
    folder = corner.folder / f"sample_{seed}"
    folder.mkdir(exist_ok=True)
    conditions = [("enroll", NOMINAL_VDD)] + [(f"read{index}", corner.vdd) for index, temp in enumerate(READ_TEMPS)
                                              if not same_as_enrollment(corner, temp)]
    run_ngspice(folder, "sample", sample_deck(corner, seed))
    reads = read_trace(folder / "sample_trace.txt")
    balances = {}
    for condition, vdd in conditions:
        for switch in ("straight", "crossed"):
            balances[(condition, switch)] = triggered_balance(reads, f"trig_{condition}_{switch}", vdd)
    return sample_offsets(balances), len(reads)


def sample_offsets(balances):
    """Cell and sense amplifier offsets at enrollment, and their moves at each read, in mV.

    balances maps (condition, switch) to the balance point in volts referred to
    the sense amplifier. A read with no balance points of its own repeats enrollment.
    """
    conditions = {condition for condition, _ in balances}
    offsets = {condition: sense.split_offsets(balances[(condition, "straight")], balances[(condition, "crossed")])
               for condition in conditions}
    cell, sa = offsets["enroll"]
    result = {"cell_mv": 1e3 * cell, "sa_mv": 1e3 * sa}
    for index, temp in enumerate(READ_TEMPS):
        read_cell, read_sa = offsets.get(f"read{index}", offsets["enroll"])
        result[f"cell_shift_{temp:g}"] = 1e3 * (read_cell - cell)
        result[f"sa_shift_{temp:g}"] = 1e3 * (read_sa - sa)
    return result


def spreads(samples):
    """Reduce the samples to the model's spreads: sigma of each offset and (mean, rms) of each shift."""
    if len(samples) < 2:
        raise SimulationError("at least two samples are needed for a spread")

    def column(name):
        return np.array([sample[name] for sample in samples])

    values = {
        "cell_sigma_mv": float(np.std(column("cell_mv"), ddof=1)),
        "sa_mean_mv": float(np.mean(column("sa_mv"))),
        "sa_sigma_mv": float(np.std(column("sa_mv"), ddof=1)),
        "cell_shift_mv": {},
        "sa_shift_mv": {},
    }
    for temp in READ_TEMPS:
        for kind in ("cell", "sa"):
            shift = column(f"{kind}_shift_{temp:g}")
            values[f"{kind}_shift_mv"][temp] = (float(np.mean(shift)), float(np.std(shift, ddof=1)))
    return values


# Two reads of cell r0c0 in the drawn slice, code +5 from 0 to 100 ns and -5 from 100 to 200 ns
TRANSIENT = """
Vpre pre_n_in 0 pwl(0 0 10n 0 10.1n {vdd} 100n {vdd} 100.1n 0 110n 0 110.1n {vdd})
Vtrig trig_in 0 pwl(0 0 90n 0 90.1n {vdd} 100n {vdd} 100.1n 0 190n 0 190.1n {vdd})
Vcapture capture_in 0 pwl(0 0 90n 0 90.1n {vdd} 95n {vdd} 95.1n 0 190n 0 190.1n {vdd} 195n {vdd} 195.1n 0)
Vsign sign_in 0 pwl(0 {vdd} 100n {vdd} 100.1n 0)
Vmag mag_in 0 {vdd}
Xb_pre pre_n_in 0 0 vdd_logic vdd_logic pre_n sky130_fd_sc_hd__buf_2
Xb_trig trig_in 0 0 vdd_logic vdd_logic trig sky130_fd_sc_hd__buf_2
Xb_capture capture_in 0 0 vdd_logic vdd_logic capture sky130_fd_sc_hd__buf_2
Xb_sign sign_in 0 0 vdd_logic vdd_logic psel_sign sky130_fd_sc_hd__buf_2
Xb_mag0 mag_in 0 0 vdd_logic vdd_logic psel_mag0 sky130_fd_sc_hd__buf_2
Xb_mag1 0 0 0 vdd_logic vdd_logic psel_mag1 sky130_fd_sc_hd__buf_2
Xb_mag2 mag_in 0 0 vdd_logic vdd_logic psel_mag2 sky130_fd_sc_hd__buf_2
Xb_high vdd_logic 0 0 vdd_logic vdd_logic high sky130_fd_sc_hd__buf_2
Xb_low 0 0 0 vdd_logic vdd_logic low sky130_fd_sc_hd__buf_2
xbias vref ref_p ref_n tail psel_sign psel_mag0 psel_mag1 psel_mag2 low vdd 0 puf_bias
xcore ref_p ref_n tail
+ high low low low low low low low low low low low
+ high low low low pre_n trig capture dout vdd 0 puf_core
Xb_dout dout 0 0 vdd_logic vdd_logic dout_buf sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save v(xcore.sens_p) v(xcore.sens_n) v(ref_p) v(ref_n)
tran 0.5n 200n
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata amplify_wave.txt v(xcore.sens_p) v(xcore.sens_n) v(ref_p) v(ref_n)
.endc
.end
"""

TRANSIENT_READS = ((0.0, 5), (100e-9, -5))


def amplify_transient(corner):
    """Return the output before the trigger of the transistor transient at codes +5 and -5, in mV.

    The output is v(sens_n) - v(sens_p) at the trigger, signed as simulated.
    """
    deck = block_header(corner) + supplies(corner.vdd) + TRANSIENT.format(vdd=corner.vdd)
    run_ngspice(corner.folder, "amplify", deck)
    names = ["v(xcore.sens_p)", "v(xcore.sens_n)", "v(ref_p)", "v(ref_n)"]
    try:
        waves = sense.read_waves(corner.folder / "amplify_wave.txt", names)
        outputs = {}
        for start, code in TRANSIENT_READS:
            output = sense.value_at(waves, names[1], start + sense.TRIGGER) - sense.value_at(
                waves, names[0], start + sense.TRIGGER)
            outputs[code] = 1e3 * output
    except ValueError as error:
        raise SimulationError(str(error)) from error
    return outputs
