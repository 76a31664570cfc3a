#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# cal.py   wake, calibrate, then filter figures at the found code
# ----------------------------------------------------------------------------
from simulate import (ROOT, SOURCE, BenchError, bench_entry, bits, device, includes, measured,
                      print_figures, run, setting)
from lact_meas import (cutoff_hz, dc_gain_db, harmonic_dbc, integrated_noise_rms, noise_by_block,
                       noise_totals, ramp_codes, ramp_error_pct, ramp_intervals, read_complex, read_real,
                       thd_dbc)

WAKE_AT = 2e-6
CALIBRATION_END = 56e-6
PRECAL_CODE = 32
THD_FREQUENCY = 50e3


# ----------------------------------------------------------------------------
# Common bench parts
# ----------------------------------------------------------------------------

def supplies(vdd):
    return f"""vdd   vdd 0 {vdd}
vss   vss 0 0
iref  0 iref 1u
clp   outp 0 2p
cln   outn 0 2p
"""


def inputs(drive):
    # The sensor returns its common mode to vcm; each side has the 1 kOhm source.
    return f"""vin   vin 0 {drive}
ep    sp vcm vin 0 0.5
en_   sn vcm vin 0 -0.5
rsp   sp inp {SOURCE:g}
rsn   sn inn {SOURCE:g}
"""


def static_logic(vdd, code):
    lines = [f"vc{index} c{index} 0 {vdd * bit}" for index, bit in enumerate(bits(code))]
    # After ready: replica reset closed, no ramp, latch idle, comparator powered down
    lines += [f"vrst rsti 0 {vdd}", "vrun runi 0 0", "vfire firei 0 0", "vboost boosti 0 0",
              f"vpd pdi 0 {vdd}", f"ven en 0 {vdd}"]
    return "\n".join(lines) + "\n"


# Devices meant to be saturated, for the headroom margins (Vds - Vdsat)
SATURATED = [
    ("rgcp_cg", "xrgcp.xm3", "nfet_01v8_lvt"),
    ("rgcn_cg", "xrgcn.xm3", "nfet_01v8_lvt"),
    ("split_mirror", "xsplit.xmrc", "pfet_01v8_lvt"),
    ("split_copy", "xsplit.xmdc", "pfet_01v8_lvt"),
    ("split_cascode", "xsplit.xmdk", "pfet_01v8_lvt"),
    ("split_follower", "xsplit.xmf", "pfet_01v8_lvt"),
    ("split_iq_sink", "xsplit.xmq1", "nfet_01v8"),
    ("dac_source", "xdac.xo1gp.xmf", "pfet_01v8"),
    ("dac_cascode", "xdac.xo1gp.xmfk", "pfet_01v8"),
    ("output_sink", "xout.xmsp", "nfet_01v8"),
    ("vcm_sink", "xbias.xmnfs", "nfet_01v8"),
]

# Integrator devices by drain, gate and source, because the drawn cell's
# extraction numbers its devices afresh. It may also exchange drain and
# source, which flips vds but not the id that ngspice reports.
INTEGRATORS = ("xint1", "xint2")
INTEGRATOR_SATURATED = [
    ("ia_sink", ("inp", "ix", "deg_msap"), "nfet_01v8"),
    ("follower", ("vdl", "iafp", "dp"), "nfet_01v8_lvt"),
    ("charge", ("vdl", "iagp", "cp"), "nfet_01v8_lvt"),
    ("cross", ("cn", "cp", "vss"), "nfet_01v8_lvt"),
    ("copy", ("ocp", "cp", "vss"), "nfet_01v8_lvt"),
    ("cascode", ("odp", "iagn", "ocp"), "nfet_01v8_lvt"),
    ("ix_sink", ("cp", "ix", "deg_msxp"), "nfet_01v8"),
    ("ib_sink", ("dp", "ib", "deg_msbp"), "nfet_01v8"),
    ("out_copy", ("outpa", "pgp", "vdd"), "pfet_01v8"),
    ("shift", ("vdd", "odp", "pgp"), "nfet_01v8_lvt"),
    ("shift_sink", ("pgp", "fb", "vss"), "nfet_01v8"),
]

# Replica copy and cascodes, off after ready, so they are read while ramping
REPLICA_SATURATED = [
    ("replica_source", "xdac.xrep.xmf", "pfet_01v8"),
    ("replica_cascode", "xdac.xrep.xmfk", "pfet_01v8"),
    ("replica_half_cascode", "xdac.xbias.xmhk", "pfet_01v8"),
    ("replica_msb_cascode", "xdac.xrep.xmk5", "pfet_01v8"),
]
EXTREME_CODES = (0, 63)

# Output copies whose current at zero input is the idle Io of each side
IDLE = [
    ("io1p_ua", "xint1", ("ocp", "cp", "vss")),
    ("io1n_ua", "xint1", ("ocn", "cn", "vss")),
    ("io2p_ua", "xint2", ("ocp", "cp", "vss")),
    ("io2n_ua", "xint2", ("ocn", "cn", "vss")),
]


def integrator_probe(instance, nets, model, quantity):
    """A device quantity of one integrator in the netlist simulated."""
    name = device(setting("SIGNOFF_NETLIST"), "lact_integrator", *nets, model)
    return f"@m.xcore.{instance}.{name}.msky130_fd_pr__{model}[{quantity}]"


def saturated():
    devices = []
    for instance in INTEGRATORS:
        for label, nets, model in INTEGRATOR_SATURATED:
            name = device(setting("SIGNOFF_NETLIST"), "lact_integrator", *nets, model)
            devices.append((f"int{instance[-1]}_{label}", f"{instance}.{name}", model))
    return SATURATED + devices


def margin_lines():
    lines = []
    devices = saturated()
    for name, path, model in devices:
        device_path = f"@m.xcore.{path}.msky130_fd_pr__{model}"
        lines.append(f"let sat_{name}_mv = 1000*(abs({device_path}[vds]) - abs({device_path}[vdsat]))")
    lines.append("print " + " ".join(f"sat_{name}_mv" for name, _, _ in devices))
    for name, instance, nets in IDLE:
        lines.append(f"let {name} = 1e6*{integrator_probe(instance, nets, 'nfet_01v8_lvt', 'id')}")
    lines.append("print " + " ".join(name for name, _, _ in IDLE))
    return "\n".join(lines)


CORE = ("xcore vdd vss inp inn outp outn vcm iref en c0 c1 c2 c3 c4 c5 rsti runi firei boosti pdi cmp "
        "lact_core\n")


# ----------------------------------------------------------------------------
# Steps
# ----------------------------------------------------------------------------

# Replica copy into the ramp, and the nets that frame each ramp
REPLICA = "xrep.xm1.msky130_fd_pr__pfet_01v8"
RAMP_NETS = ("run", "fire", "vref")


def wake_lines(vdd):
    """Clock, en rising at WAKE_AT, the top level and its logic loads."""
    return f"""vclk  clkx 0 PULSE(0 {vdd} 0.5u 5n 5n 495n 1u)
rclk  clkx clk 50
venx  enx 0 PWL(0 0 {WAKE_AT} 0 {WAKE_AT + 5e-9} {vdd})
renx  enx en 50
xdut  vdd vss inp inn outp outn vcm iref clk en ready code5 code4 code3 code2 code1 code0 lact
cr    ready 0 10f
c5    code5 0 10f
c4    code4 0 10f
c3    code3 0 10f
c2    code2 0 10f
c1    code1 0 10f
c0    code0 0 10f
"""


def code_measures(vdd):
    lines = [f"meas tran t_ready when v(ready)={vdd / 2} rise=1"]
    lines += [f"meas tran bit{index} find v(code{index}) at={CALIBRATION_END - 1e-7}" for index in range(5, -1, -1)]
    return "\n".join(lines)


def read_code(log, vdd, what="code"):
    measured(log, "t_ready")
    code = 0
    for index in range(6):
        level = measured(log, f"bit{index}") / vdd
        if 0.1 < level < 0.9:
            raise BenchError(f"{what} bit {index} sits at {level:.2f} of vdd")
        code |= (level > 0.5) << index
    return code


def calibration_deck(work, vdd):
    top = "xdut.xcore"
    return f"""* LACT wake and calibration
{includes(work, core_only=False)}
{supplies(vdd)}{inputs("dc 0")}{wake_lines(vdd)}.tran 20n {CALIBRATION_END}
.control
set num_threads=1
set wr_singlescale
save ready code5 code4 code3 code2 code1 code0 {" ".join(f"{top}.{net}" for net in RAMP_NETS)} {" ".join(f"xdut.c{index}" for index in range(6))} @m.{top}.{REPLICA}[id]
run
{code_measures(vdd)}
let copy = abs(@m.{top}.{REPLICA}[id])
wrdata ramps.txt copy {" ".join(f"{top}.{net}" for net in RAMP_NETS)}
wrdata bits.txt {" ".join(f"xdut.c{index}" for index in range(6))}
.endc
.end
"""


def calibrate(work, vdd):
    return read_code(run(work, "calibrate", calibration_deck(work, vdd)), vdd)


def settled_ramp_bias(work, vdd, codes):
    """Replica current and vref at each trial code from static operating points,
    with the reference on and the replica running into its closed reset switch.
    The replica's headroom margins are read at the same points and at codes 0
    and 63; the lowest over the codes is kept for each device."""
    sources = [f"vc{index} c{index} 0 {vdd * bit}" for index, bit in enumerate(bits(codes[0]))]
    sources += [f"vrst rsti 0 {vdd}", f"vrun runi 0 {vdd}", "vfire firei 0 0", "vboost boosti 0 0",
                "vpd pdi 0 0", f"ven en 0 {vdd}"]
    steps = []
    for step, code in enumerate(list(codes) + list(EXTREME_CODES)):
        steps += [f"alter vc{index} dc = {vdd * bit}" for index, bit in enumerate(bits(code))]
        steps += ["op", f"let copy_{step} = abs(@m.xcore.{REPLICA}[id])",
                  f"let vref_{step} = v(xcore.vref)", f"print copy_{step} vref_{step}"]
        for name, path, model in REPLICA_SATURATED:
            device = f"@m.xcore.{path}.msky130_fd_pr__{model}"
            steps.append(f"let rep_{name}_{step} = 1000*(abs({device}[vds]) - abs({device}[vdsat]))")
        steps.append("print " + " ".join(f"rep_{name}_{step}" for name, _, _ in REPLICA_SATURATED))
    deck = f"""* LACT replica current and vref settled at the trial codes
{includes(work, core_only=True)}
{supplies(vdd)}{inputs("dc 0")}{chr(10).join(sources)}
{CORE}
.control
set num_threads=1
{chr(10).join(steps)}
.endc
.end
"""
    log = run(work, "settled", deck)
    copies = [measured(log, f"copy_{step}") for step in range(len(codes))]
    vrefs = [measured(log, f"vref_{step}") for step in range(len(codes))]
    steps = range(len(codes) + len(EXTREME_CODES))
    margins = {name: min(measured(log, f"rep_{name}_{step}") for step in steps)
               for name, _, _ in REPLICA_SATURATED}
    return copies, vrefs, margins


def ramp_error(work, vdd):
    time, (copy, run_level, fire, vref) = read_real(f"{work}/ramps.txt", count=4, single_scale=True)
    bit_time, levels = read_real(f"{work}/bits.txt", count=6, single_scale=True)
    codes = ramp_codes(bit_time, levels, ramp_intervals(time, run_level, vdd), vdd)
    copies, vrefs, margins = settled_ramp_bias(work, vdd, codes)
    return ramp_error_pct(time, copy, run_level, fire, vref, vdd, copies, vrefs), margins


def response(work, vdd, code, name):
    deck = f"""* LACT core response at code {code}
{includes(work, core_only=True)}
{supplies(vdd)}{inputs("dc 0 ac 1")}{static_logic(vdd, code)}{CORE}
.control
set num_threads=1
set wr_singlescale
op
{margin_lines()}
ac dec 40 1k 10meg
let h = v(outp) - v(outn)
wrdata {name}.txt h
.endc
.end
"""
    log = run(work, name, deck)
    margins = {label: measured(log, f"sat_{label}_mv") for label, _, _ in saturated()}
    idle = {label: measured(log, label) for label, _, _ in IDLE}
    freq, (h,) = read_complex(f"{work}/{name}.txt", count=1, single_scale=True)
    return freq, h, margins, idle


# Noise by block, by device path; the input resistors go before their RGC
NOISE_BLOCKS = {
    "input_res": ["xcore.xrgcp.xr1.", "xcore.xrgcn.xr1."],
    "rgc":       ["xcore.xrgcp.", "xcore.xrgcn."],
    "split":     ["xcore.xsplit."],
    "int1":      ["xcore.xint1."],
    "int2":      ["xcore.xint2."],
    "dac":       ["xcore.xdac."],
    "output":    ["xcore.xout."],
}


def noise(work, vdd, code):
    """Input-referred noise from 1 Hz to 200 kHz, in V rms, and its share by block."""
    # KLU breaks .noise, so this run uses the sparse solver.
    deck = f"""* LACT core input-referred noise at code {code}
{includes(work, core_only=True)}
{supplies(vdd)}{inputs("dc 0 ac 1")}{static_logic(vdd, code)}{CORE}
.options sparse
.control
set num_threads=1
set wr_singlescale
noise v(outp,outn) vin dec 20 1 1meg
setplot noise1
wrdata noise.txt inoise_spectrum
noise v(outp,outn) vin dec 20 1 200k 1
setplot noise4
print all
.endc
.end
"""
    log = run(work, "noise", deck)
    freq, (density,) = read_real(f"{work}/noise.txt", count=1, single_scale=True)
    total = integrated_noise_rms(freq, density, 1.0, 200e3)
    summary_total, devices = noise_totals(log)
    blocks = noise_by_block(summary_total, devices, NOISE_BLOCKS)
    return total, {name: value * total / summary_total for name, value in blocks.items()}


# IX as the first integrator's IX diode carries it, and the DC step for the
# input conductance
IX_DIODE = ("xint1", ("ix", "ix", "deg_msxd"), "nfet_01v8")
STEP = 0.02


def drive_amplitude(work, vdd, code):
    """Differential peak that puts half of the calibrated IX in each input
    resistor, from the corner's own IX and input path."""
    deck = f"""* LACT THD drive at code {code}
{includes(work, core_only=True)}
{supplies(vdd)}{inputs("dc 0")}{static_logic(vdd, code)}{CORE}
.control
set num_threads=1
op
let ix = {integrator_probe(*IX_DIODE, "id")}
let i_zero = (v(sp) - v(inp)) / {SOURCE:g}
alter vin dc = {STEP}
op
let side_siemens = abs((v(sp) - v(inp)) / {SOURCE:g} - op1.i_zero) / {STEP / 2}
let ix = op1.ix
print ix side_siemens
.endc
.end
"""
    log = run(work, "drive", deck)
    ix = measured(log, "ix")
    siemens = measured(log, "side_siemens")
    if ix <= 0 or siemens <= 0:
        raise BenchError(f"drive: IX {ix:g} A and input conductance {siemens:g} S must be positive")
    # each side sees half the differential source
    return ix / siemens


def sine_response(work, name, title, include_lines, vdd, code, amplitude, frequency, step, stop, max_step,
                  probes=()):
    """Differential output for a sine drive at the code, from a transient, and
    the probed quantities beside it when probes are given."""
    deck = f"""* LACT {title} at {frequency / 1e3:g} kHz, code {code}
{include_lines}
{supplies(vdd)}{inputs(f"SIN(0 {amplitude:.6g} {frequency:g})")}{static_logic(vdd, code)}{CORE}
.control
set num_threads=1
set wr_singlescale
save outp outn {" ".join(probes)}
tran {step:.6g} {stop:.6g} 0 {max_step:.6g}
let d = v(outp) - v(outn)
wrdata {name}.txt d {" ".join(probes)}
.endc
.end
"""
    run(work, name, deck)
    time, signals = read_real(f"{work}/{name}.txt", count=1 + len(probes), single_scale=True)
    return (time, signals[0]) if not probes else (time, signals[0], signals[1:])


# Output copies of each integrator, whose difference is that stage's output
STAGE_COPIES = (("ocp", "cp", "vss"), ("ocn", "cn", "vss"))


def distortion(work, vdd, code):
    """THD, HD2 and HD3 of the output, and HD3 of each integrator's copies."""
    # Peak current in each input resistor is half the calibrated IX.
    amplitude = drive_amplitude(work, vdd, code)
    periods = 8
    stop = periods / THD_FREQUENCY
    probes = [integrator_probe(instance, nets, "nfet_01v8_lvt", "id")
              for instance in INTEGRATORS for nets in STAGE_COPIES]
    time, signal, copies = sine_response(work, "thd", "core THD", includes(work, core_only=True), vdd, code,
                                         amplitude, THD_FREQUENCY, 10e-9, stop, 20e-9, probes)
    # The first four periods carry the start-up transient
    keep = time >= 3.5 / THD_FREQUENCY
    time = time[keep]
    figures = {"thd_dbc": thd_dbc(time, signal[keep], THD_FREQUENCY, periods=4),
               "hd2_dbc": harmonic_dbc(time, signal[keep], THD_FREQUENCY, 2, periods=4),
               "hd3_dbc": harmonic_dbc(time, signal[keep], THD_FREQUENCY, 3, periods=4)}
    for index, instance in enumerate(INTEGRATORS):
        stage = copies[2 * index][keep] - copies[2 * index + 1][keep]
        figures[f"hd3_int{instance[-1]}_dbc"] = harmonic_dbc(time, stage, THD_FREQUENCY, 3, periods=4)
    return figures


def main():
    work = setting("SIGNOFF_DIR")
    vdd = float(setting("SIGNOFF_VDD"))

    code = calibrate(work, vdd)
    ramp_err_pct, replica_margins = ramp_error(work, vdd)
    freq, h, margins, idle = response(work, vdd, code, "ac")
    margins.update(replica_margins)
    freq_pre, h_pre, _, _ = response(work, vdd, PRECAL_CODE, "ac_precal")

    vn, vn_blocks = noise(work, vdd, code)
    figures = {
        "code": code,
        "fc_khz": cutoff_hz(freq, h) / 1e3,
        "gain_db": dc_gain_db(freq, h),
        "fc_precal_khz": cutoff_hz(freq_pre, h_pre) / 1e3,
        "vn_uv": vn * 1e6,
        **distortion(work, vdd, code),
        "ramp_err_pct": ramp_err_pct,
    }
    figures.update({f"vn_{name}_uv": value * 1e6 for name, value in vn_blocks.items()})
    figures.update({f"sat_{label}_mv": value for label, value in margins.items()})
    figures["sat_min_mv"] = min(margins.values())
    figures.update(idle)
    print_figures(figures)


if __name__ == "__main__":
    bench_entry("cal", main)
