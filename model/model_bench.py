#!/usr/bin/env python3
# ----------------------------------------------------------------------
# model_bench.py   block simulations, the model and one whole run
# ----------------------------------------------------------------------

import math
import pathlib
import re
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "benches"))
import command          # noqa: E402
import shrydo_model as model   # noqa: E402

CODES = 32
LOAD_CAP = 20e-12
SETTLE = 2.4e-6          # VCO settled after EN
CYCLES = 10              # cycles measured in the drive run
VOUT_MOVE = 5e-3         # rerun the drive blocks past this move


# ----------------------------------------------------------------------
# Netlist reading
# ----------------------------------------------------------------------

def core_capacitors(netlist):
    """Extracted wiring capacitance of the core's plates, in farads."""
    text = pathlib.Path(netlist).read_text()
    match = re.search(r"^\.subckt\s+shrydo_core\b.*?^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise command.BenchError("no shrydo_core in the netlist")
    sums = {"top_bot": 0.0, "top_other": 0.0, "bot_other": 0.0}
    units = {"cfly": 0, "cout": 0}
    for line in match.group(0).splitlines():
        words = line.split()
        if not words:
            continue
        # an extraction with resistance splits a net into NET__* pieces
        words[1:3] = [word.split("__")[0] for word in words[1:3]]
        if "sky130_fd_pr__cap_mim_m3_1" in words:
            nodes = {words[1].lower(), words[2].lower()}
            if nodes == {"top", "bot"}:
                units["cfly"] += 1
            elif nodes == {"vout", "vss"}:
                units["cout"] += 1
            continue
        if words[0][0].lower() != "c" or len(words) < 4:
            continue
        a, b = words[1].lower(), words[2].lower()
        value = spice_number(words[3])
        if {a, b} == {"top", "bot"}:
            sums["top_bot"] += value
        elif "top" in (a, b):
            sums["top_other"] += value
        elif "bot" in (a, b):
            sums["bot_other"] += value
    if units["cfly"] == 0 or units["cout"] == 0:
        raise command.BenchError("no MIM units found between the core's plates")
    return sums, units


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


def spice_number(word):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?[a-zA-Z]*", word)
    if not match:
        raise command.BenchError(f"not a number: {word}")
    return float(match.group(1)) * SUFFIX.get((match.group(2) or "").lower(), 1.0)


# ----------------------------------------------------------------------
# Waveform helpers
# ----------------------------------------------------------------------

def read_columns(path):
    lines = pathlib.Path(path).read_text().splitlines()
    if len(lines) < 3:
        raise command.BenchError(f"{pathlib.Path(path).name} holds no waveform")
    names = lines[0].split()
    columns = {name: [] for name in names}
    for line in lines[1:]:
        values = [float(word) for word in line.split()]
        if len(values) != len(names):
            raise command.BenchError(f"{pathlib.Path(path).name}: a row of {len(values)} columns")
        for name, value in zip(names, values):
            columns[name].append(value)
    return columns


def crossings(time, signal, level, rising):
    """Interpolated times where the signal crosses the level in one direction."""
    found = []
    for i in range(1, len(time)):
        a, b = signal[i - 1] - level, signal[i] - level
        if (rising and a < 0 <= b) or (not rising and a > 0 >= b):
            found.append(time[i - 1] + (time[i] - time[i - 1]) * a / (a - b))
    return found


def time_above(time, signal, level, start, stop):
    """Total time in [start, stop] with the signal above the level."""
    total = 0.0
    for i in range(1, len(time)):
        t0, t1 = max(time[i - 1], start), min(time[i], stop)
        if t1 <= t0:
            continue
        a, b = signal[i - 1] - level, signal[i] - level
        if a >= 0 and b >= 0:
            total += t1 - t0
        elif a > 0 or b > 0:
            fraction = max(a, b) / abs(a - b)
            total += (t1 - t0) * fraction
    return total


def weighted_median(time, signal, start, stop):
    """The level that the signal stays below for half of [start, stop]."""
    pieces = []
    for i in range(1, len(time)):
        t0, t1 = max(time[i - 1], start), min(time[i], stop)
        if t1 > t0:
            pieces.append(((signal[i - 1] + signal[i]) / 2, t1 - t0))
    if not pieces:
        raise command.BenchError("no samples inside the window")
    pieces.sort()
    half, total = sum(width for _, width in pieces) / 2, 0.0
    for value, width in pieces:
        total += width
        if total >= half:
            return value
    return pieces[-1][0]


def both_on(time, first, first_level, second, second_level, start, stop, below=False):
    """Time in [start, stop] with both gates past their levels (below for PMOS)."""
    sign = -1.0 if below else 1.0
    margin = [min(sign * (x - first_level), sign * (y - second_level)) for x, y in zip(first, second)]
    return time_above(time, margin, 0.0, start, stop)


# ----------------------------------------------------------------------
# Block decks
# ----------------------------------------------------------------------

PLATES = """* core plates, every switch open, one plate driven
VIN  vin 0 {vin}
VOUT vout 0 {vout} ac {ac_out}
VHI  vhigh 0 {vout}
VGBN gbn 0 0
VGBP gbp 0 {vin}
VGBS gbs 0 {vin}
VGTN gtn 0 {vin}
VGTP gtp 0 {vout}
VTOP xcore.top 0 {top} ac {ac_top}
VBOT xcore.bot 0 {bot} ac {ac_bot}
XCORE vin 0 vout vhigh gbn gbp gbs gtn gtp shrydo_core
.control
ac lin 1 1meg 1meg
let omega = 2*3.14159265358979*1meg
let c_top_source = abs(imag(i(vtop)))/omega
let c_bot_source = abs(imag(i(vbot)))/omega
let c_out_source = abs(imag(i(vout)))/omega
print c_top_source c_bot_source c_out_source
.endc
"""

VCO = """* VCO through every code with its phase-generator input load
VSUP supply 0 {vdd}
RSUP supply vin 1
VEN en_drive 0 pwl(0 0 0.2u 0 0.201u {vdd})
REN en_drive en 2k
{code_sources}
XVCO vin 0 en t4 t3 t2 t1 t0 clk shrydo_vco
CCLK clk 0 30f
XLOADP load_out clk vin vin sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLOADN load_out clk 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.tran 0.5n {stop}
.save v(clk) i(vsup)
.control
run
let vmid = {vdd}/2
let code = 0
while code < {codes}
  let from = {first} + code*{hold} + {settle}
  let to = {first} + (code + 1)*{hold}
  meas tran isup avg i(vsup) from=$&from to=$&to
  let ta = 0
  let tb = 0
  meas tran ta when v(clk)=$&vmid rise=1 td=$&from
* ngspice places a crossing that falls on td itself up to a step early,
* so the window is started 10 ns later and measured again
  if ta lt from
    let from = from + 10e-9
    meas tran ta when v(clk)=$&vmid rise=1 td=$&from
  end
  meas tran tb when v(clk)=$&vmid rise={periods_plus} td=$&from
  if ta gt from and tb gt ta and tb lt to
    let f = {periods}/(tb - ta)
    let i = -isup
    echo "vco_code $&code $&f $&i"
  else
    echo "vco_code $&code missing"
  end
  let code = code + 1
end
.endc
"""

DRIVE = """* VCO, phases, booster, core and start-up with VOUT held
VSUP supply 0 {vdd}
RSUP supply vin 1
VIVCO vin vin_vco 0
VIPH vin vin_phase 0
VIBO vin vin_boost 0
VIST vin vin_start 0
VICO vin vin_core 0
VEN en_drive 0 pwl(0 0 0.1u 0 0.101u {vdd})
REN en_drive en 50
{code_sources}
VSOFT soft_drive 0 0
RSOFT soft_drive soft 2k
VOC vout_core 0 {vout}
VOS vout_start 0 {vout}
XSTART vin_start 0 vout_start en vhigh run runb vlow shrydo_start
XVCO vin_vco 0 run t4 t3 t2 t1 t0 clk shrydo_vco
XPHASE vin_phase 0 clk soft vlow gbn gbp gbs a1 a2 shrydo_phase
XBOOST vin_boost 0 vhigh run runb a1 a2 gtn gtp shrydo_boost
XCORE vin_core 0 vout_core vhigh gbn gbp gbs gtn gtp shrydo_core
.tran 0.1n {stop} 0 0.5n
.save v(clk) v(gbn) v(gtn) v(gbp) v(gbs) v(gtp) v(vhigh) v(vin) i(vos)
+ i(vivco) i(viph) i(vibo) i(vist)
.control
run
meas tran i_vco avg i(vivco) from={start} to={stop}
meas tran i_phase avg i(viph) from={start} to={stop}
meas tran i_boost avg i(vibo) from={start} to={stop}
meas tran i_start_vin avg i(vist) from={start} to={stop}
meas tran i_vout avg i(vos) from={start} to={stop}
meas tran vin_level avg v(vin) from={start} to={stop}
meas tran vhigh_level avg v(vhigh) from={start} to={stop}
meas tran gtn_high max v(gtn) from={start} to={stop}
meas tran gbn_high max v(gbn) from={start} to={stop}
meas tran gbp_low min v(gbp) from={start} to={stop}
meas tran gbs_low min v(gbs) from={start} to={stop}
meas tran gtp_low min v(gtp) from={start} to={stop}
print i_vco i_phase i_boost i_start_vin i_vout vin_level vhigh_level
print gtn_high gbn_high gbp_low gbs_low gtp_low
let i_vout_t = -i(vos)
set wr_singlescale
set wr_vecnames
wrdata drive.txt v(clk) v(gbn) v(gtn) v(gbp) v(gtp) i_vout_t
.endc
"""

SWITCHES = """* core switches at DC, {phase}
VIN  vin 0 {vin}
VOUT vout 0 {vout}
VHI  vhigh 0 {vhigh}
VGBN gbn 0 {gbn}
VGBP gbp 0 {gbp}
VGBS gbs 0 {gbs}
VGTN gtn 0 {gtn}
VGTP gtp 0 {gtp}
ITOP 0 xcore.top dc 0.5m
IBOT 0 xcore.bot dc {ibot}
XCORE vin 0 vout vhigh gbn gbp gbs gtn gtp shrydo_core
.control
op
alter itop dc = -0.5m
alter ibot dc = {ibot_minus}
op
let r_top = (op1.v(xcore.top) - op2.v(xcore.top))/1e-3
let r_bot = abs(op1.v(xcore.bot) - op2.v(xcore.bot))/1e-3
print r_top r_bot
.endc
"""

WHOLE = """* whole circuit at 200 uA with the trim code held
VSUP supply 0 {vdd}
RSUP supply vin 1
VEN en_drive 0 pwl(0 0 0.1u 0 0.101u {vdd})
REN en_drive en 50
{code_sources}
VSOFT soft_drive 0 0
RSOFT soft_drive soft 2k
RLOAD vout 0 {rload}
CLOAD vout 0 20p
XSTART vin 0 vout en vhigh run runb vlow shrydo_start
XVCO vin 0 run t4 t3 t2 t1 t0 clk shrydo_vco
XPHASE vin 0 clk soft vlow gbn gbp gbs a1 a2 shrydo_phase
XBOOST vin 0 vhigh run runb a1 a2 gtn gtp shrydo_boost
XCORE vin 0 vout vhigh gbn gbp gbs gtn gtp shrydo_core
.ic v(vout)={vout}
.tran 0.2n {stop} 0 1n
.save v(vout) v(vin) i(vsup)
.control
run
meas tran vout_avg avg v(vout) from={start} to={stop}
meas tran vin_avg avg v(vin) from={start} to={stop}
meas tran vout_pp pp v(vout) from={start} to={stop}
let pload = v(vout)*v(vout)/{rload}
let psup = -v(vin)*i(vsup)
meas tran pout avg pload from={start} to={stop}
meas tran pin avg psup from={start} to={stop}
let eff_analog = 100*pout/pin
meas tran vout_early avg v(vout) from={early} to={start}
print vout_avg vin_avg vout_pp eff_analog vout_early
.endc
"""


def code_sources(code, vdd, varying=None):
    """Trim bits through 2 kohm, held at one code or stepped through all."""
    lines = []
    for bit in range(5):
        name = f"t{bit}"
        if varying is None:
            level = vdd if (code >> bit) & 1 else 0.0
            lines.append(f"VT{bit} {name}_drive 0 {level}")
        else:
            first, hold = varying
            points, last = ["0 0"], 0.0
            for c in range(CODES):
                level = vdd if (c >> bit) & 1 else 0.0
                start = first + c * hold
                points.append(f"{start:.4e} {last} {start + 1e-9:.4e} {level}")
                last = level
            lines.append(f"VT{bit} {name}_drive 0 pwl({' '.join(points)})")
        lines.append(f"RT{bit} {name}_drive {name} 2k")
    return "\n".join(lines)


def simulate_plates(env, vin, vout):
    values = {}
    for driven in ("top", "bot", "out"):
        body = PLATES.format(vin=vin, vout=vout, top=(vin + vout) / 2, bot=vin / 2,
                             ac_top=int(driven == "top"), ac_bot=int(driven == "bot"),
                             ac_out=int(driven == "out"))
        figures = command.run(command.compose("Shrydo plates", env, body), f"plates_{driven}", env["dir"])
        values[driven] = figures
    c_fly = values["top"]["c_bot_source"]
    c_top = values["top"]["c_top_source"] - c_fly
    c_bot = values["bot"]["c_bot_source"] - c_fly
    c_out = values["out"]["c_out_source"]
    for name, value in (("flying", c_fly), ("top plate", c_top), ("bottom plate", c_bot), ("output", c_out)):
        if not value > 0:
            raise command.BenchError(f"plates: {name} capacitance {value}")
    return c_fly, c_top, c_bot, c_out


def simulate_vco(env):
    # Each code is held 1.8 us so that seven edges after the 0.5 us settle
    # still fit at 5.5 MHz, the slowest code 0 seen over mismatch
    first, hold, settle, periods = 2.0e-6, 1.8e-6, 0.5e-6, 6
    body = VCO.format(vdd=env["vdd"], code_sources=code_sources(0, env["vdd"], (first, hold)),
                      stop=f"{first + CODES * hold:.4e}", codes=CODES, first=first, hold=hold,
                      settle=settle, periods=periods, periods_plus=periods + 1)
    command.run(command.compose("Shrydo VCO codes", env, body), "vco", env["dir"])
    frequencies, currents = [None] * CODES, [None] * CODES
    for line in (env["dir"] / "vco.log").read_text().splitlines():
        words = line.split()
        if words[:1] == ["vco_code"]:
            code = int(float(words[1]))
            if words[2] == "missing":
                raise command.BenchError(f"vco: no clock at code {code}")
            frequencies[code], currents[code] = float(words[2]), float(words[3])
    if None in frequencies:
        raise command.BenchError("vco: a code was not measured")
    return frequencies, currents


def simulate_drive(env, code, vout, frequency):
    period = 1 / frequency
    start = SETTLE + 2 * period
    stop = start + CYCLES * period
    body = DRIVE.format(vdd=env["vdd"], code_sources=code_sources(code, env["vdd"]), vout=vout,
                        start=f"{start:.5e}", stop=f"{stop:.5e}")
    figures = command.run(command.compose("Shrydo drive", env, body), "drive", env["dir"])
    columns = read_columns(env["dir"] / "drive.txt")
    time = columns["time"]
    vin = figures["vin_level"]
    clock = crossings(time, columns["v(clk)"], vin / 2, True)
    clock = [t for t in clock if start <= t <= stop]
    if len(clock) < CYCLES - 1:
        raise command.BenchError(f"drive: {len(clock)} clock edges in the window")
    span_from, span_to = clock[0], clock[-1]
    cycles = len(clock) - 1
    measured = cycles / (span_to - span_from)

    # conduction of each phase's pair, 50 % of each gate's swing
    gtn_mid = (vin + figures["gtn_high"]) / 2
    t1 = both_on(time, columns["v(gbn)"], vin / 2, columns["v(gtn)"], gtn_mid, span_from, span_to) / cycles
    vhigh = figures["vhigh_level"]
    t2 = both_on(time, columns["v(gbp)"], vin / 2, columns["v(gtp)"], vhigh / 2, span_from, span_to,
                 below=True) / cycles

    # VOUT's draw split into its steady part and the charge at the edges
    current = columns["i_vout_t"]
    steady = weighted_median(time, current, span_from, span_to)
    charge = 0.0
    for i in range(1, len(time)):
        t0, t1_ = max(time[i - 1], span_from), min(time[i], span_to)
        if t1_ > t0:
            charge += (t1_ - t0) * ((current[i - 1] + current[i]) / 2 - steady)
    q_edge = max(charge / cycles, 0.0)

    return {
        "frequency": measured, "t_phase1": t1, "t_phase2": t2, "vin": vin, "vhigh": vhigh,
        "i_vout": -figures["i_vout"], "q_edge": q_edge,
        "i_vin_direct": figures["i_vco"] + figures["i_phase"] + figures["i_boost"] + figures["i_start_vin"],
        "i_vco": figures["i_vco"],
        "gtn_high": figures["gtn_high"], "gbn_high": figures["gbn_high"], "gbp_low": figures["gbp_low"],
        "gbs_low": figures["gbs_low"], "gtp_low": figures["gtp_low"],
    }


def simulate_switches(env, drive, vout):
    vin = drive["vin"]
    phase1 = SWITCHES.format(phase="phase 1", vin=vin, vout=vout, vhigh=drive["vhigh"], gbn=drive["gbn_high"],
                             gbp=vin, gbs=vin, gtn=drive["gtn_high"], gtp=drive["vhigh"],
                             ibot="-0.5m", ibot_minus="0.5m")
    one = command.run(command.compose("Shrydo switches, phase 1", env, phase1), "switches1", env["dir"])
    phase2 = SWITCHES.format(phase="phase 2", vin=vin, vout=vout, vhigh=drive["vhigh"], gbn=0,
                             gbp=drive["gbp_low"], gbs=drive["gbs_low"], gtn=vin, gtp=drive["gtp_low"],
                             ibot="0.5m", ibot_minus="-0.5m")
    two = command.run(command.compose("Shrydo switches, phase 2", env, phase2), "switches2", env["dir"])
    r_mtn, r_mbn = command.need(one, "r_top", "r_bot", source="switches1")
    r_mtp, r_mbp = command.need(two, "r_top", "r_bot", source="switches2")
    for name, value in (("MTN", r_mtn), ("MBN", r_mbn), ("MTP", r_mtp), ("MBP", r_mbp)):
        if not 0 < value < 1e4:
            raise command.BenchError(f"switches: {name} on-resistance {value}")
    return r_mbn, r_mtn, r_mbp, r_mtp


def simulate_whole(env, code, vout, rload):
    stop, start, early = 5.5e-6, 3.5e-6, 2.5e-6
    body = WHOLE.format(vdd=env["vdd"], code_sources=code_sources(code, env["vdd"]), vout=vout,
                        rload=rload, start=start, stop=stop, early=early)
    figures = command.run(command.compose("Shrydo whole circuit, trim held", env, body), "whole", env["dir"])
    return dict(zip(("vout", "vin", "vout_pp", "efficiency", "vout_early"),
                    command.need(figures, "vout_avg", "vin_avg", "vout_pp", "eff_analog", "vout_early",
                                 source="whole")))


# ----------------------------------------------------------------------
# Model and comparison
# ----------------------------------------------------------------------

def pump(drive, plates, resistances, rload):
    c_fly, c_top, c_bot, c_out = plates
    r_mbn, r_mtn, r_mbp, r_mtp = resistances
    # the start-up block's VOUT pin feeds VHIGH, so it carries the booster,
    # MTP's gate, the wells and the selector's own current together
    return model.Pump(
        vin=drive["vin"], frequency=drive["frequency"], c_fly=c_fly, c_out=c_out + LOAD_CAP,
        c_top=c_top, c_bot=c_bot, r_phase1=r_mbn + r_mtn, r_phase2=r_mbp + r_mtp,
        t_phase1=drive["t_phase1"], t_phase2=drive["t_phase2"], r_load=rload,
        i_vhigh=drive["i_vout"], q_vhigh_edge=min(drive["q_edge"], drive["i_vout"] / drive["frequency"]),
        i_start_vout=1e-12, i_vin_direct=drive["i_vin_direct"])


def characterise(env):
    """Block simulations at the corner and the model's operating point at 200 uA."""
    vdd = env["vdd"]
    rload = 1.85 * vdd / 200e-6

    # trim code that the search reaches on the VCO's own table
    frequencies, vco_currents = simulate_vco(env)
    code = model.search(frequencies, "low").code

    # first VOUT from the plates and the slow-switching limit alone
    vin = vdd
    plates = simulate_plates(env, vin, 1.9 * vin)
    c_fly, c_top = plates[0], plates[1]
    vout = vin * (1 + c_fly / (c_fly + c_top)) - 1.9 * vin / rload / (c_fly * frequencies[code])
    seed = vout

    # drive and switches at that VOUT, once more if it moves
    passes = 0
    while True:
        passes += 1
        plates = simulate_plates(env, vin, vout)
        drive = simulate_drive(env, code, vout, frequencies[code])
        vin = drive["vin"]
        resistances = simulate_switches(env, drive, vout)
        parameters = pump(drive, plates, resistances, rload)
        output = model.output_voltage(parameters)
        moved = abs(output.vout_average - vout)
        vout = output.vout_average
        if moved <= VOUT_MOVE or passes == 2:
            break

    return {
        "parameters": parameters, "output": output, "vout": vout, "seed": seed, "passes": passes,
        "code": code, "frequencies": frequencies, "vco_currents": vco_currents, "plates": plates,
        "drive": drive, "resistances": resistances, "rload": rload,
    }


def main():
    env = command.environment()
    result = characterise(env)
    parameters, output, vout = result["parameters"], result["output"], result["vout"]
    frequencies, code, plates = result["frequencies"], result["code"], result["plates"]
    resistances, drive = result["resistances"], result["drive"]

    dnl = model.dnl_lsb(frequencies)
    reach = model.calibrated_range(frequencies)
    ripple = model.ripple(parameters, vout)
    power = model.efficiency(parameters, vout)
    whole = simulate_whole(env, code, result["seed"], result["rload"])
    sums, units = core_capacitors(env["netlist"])

    figures = [
        ("vout_error_mv", abs(vout - whole["vout"]) * 1e3),
        ("vco_dnl_lsb", abs(dnl.worst)),
        ("vco_dnl_code", dnl.code),
        ("vout_model_v", vout),
        ("vout_transistor_v", whole["vout"]),
        ("vout_settle_mv", abs(whole["vout"] - whole["vout_early"]) * 1e3),
        ("ratio_model", vout / whole["vin"]),
        ("ratio_transistor", whole["vout"] / whole["vin"]),
        ("ripple_model_mv", ripple * 1e3),
        ("ripple_transistor_mv", whole["vout_pp"] * 1e3),
        ("efficiency_model_pct", power.efficiency * 100),
        ("efficiency_transistor_pct", whole["efficiency"]),
        ("rout_ohm", output.resistance.total),
        ("rssl_ohm", output.resistance.slow),
        ("rfsl_ohm", output.resistance.fast),
        ("rquad_ohm", output.resistance.quadrature),
        ("code", code),
        ("f_code_mhz", frequencies[code] / 1e6),
        ("f_drive_mhz", drive["frequency"] / 1e6),
        ("f_code0_mhz", frequencies[0] / 1e6),
        ("f_code31_mhz", frequencies[-1] / 1e6),
        ("cal_error_model_pct", reach.worst_error * 100),
        ("cfly_pf", plates[0] * 1e12),
        ("ctop_pf", plates[1] * 1e12),
        ("cbot_pf", plates[2] * 1e12),
        ("cout_pf", plates[3] * 1e12),
        ("cbot_extracted_pf", sums["bot_other"] * 1e12),
        ("ctop_extracted_pf", sums["top_other"] * 1e12),
        ("cplates_extracted_pf", sums["top_bot"] * 1e12),
        ("cfly_units", units["cfly"]),
        ("r_mbn_ohm", resistances[0]),
        ("r_mtn_ohm", resistances[1]),
        ("r_mbp_ohm", resistances[2]),
        ("r_mtp_ohm", resistances[3]),
        ("t_phase1_ns", parameters.t_phase1 * 1e9),
        ("t_phase2_ns", parameters.t_phase2 * 1e9),
        ("gtn_high_v", drive["gtn_high"]),
        ("i_vhigh_ua", parameters.i_vhigh * 1e6),
        ("q_edge_pc", parameters.q_vhigh_edge * 1e12),
        ("i_vin_direct_ua", parameters.i_vin_direct * 1e6),
        ("i_vco_ua", result["vco_currents"][code] * 1e6),
        ("passes", result["passes"]),
    ]
    for name, value in figures:
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (command.BenchError, ValueError) as error:
        sys.exit(f"model: {error}")
