#!/usr/bin/env python3
"""Real-number model against the transistors at one corner: block simulations give the model's
parameters, a transistor wake-up of its own is the reference, and the model repeats that wake-up.

As a signoff command bench it works in $SIGNOFF_DIR with $SIGNOFF_HEADER and $SIGNOFF_NETLIST.
With --params-only it stops after writing model_params.svh, for the long records on the model.
--peak-ua sets the light's peak for both wake-ups, 100 uA by default as in the specification.
--weak PHASE runs both on the weak burst of 0 to 20 uA at that PRBS7 phase instead, the transistors
in weak.sp.
"""

import argparse
import math
import os
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import link_check  # noqa: E402
import model_fit  # noqa: E402
import prbs7  # noqa: E402

DECKS = os.path.join(ROOT, "benches", "model")
START_NS = 20.0
FAST_ON_NS = 80.0
FAST_OFF_NS = 180.0
WAKE_STOP_NS = 184.0
# The weak burst's wake-up may take up to the 200 ns limit, and its run must hold 16 bits after that.
# Its latency is fixed by the bits from that limit on, as the link bench fixes it.
WEAK_PEAK_UA = 20.0
WEAK_STOP_NS = 280.0
BIT_NS = 2.0
# bits from here on fix the latency in the short wake-up runs
SETTLED_NS = 100.0
STANDARD_RUN = ("wake.sp", WAKE_STOP_NS, SETTLED_NS)
WEAK_RUN = ("weak.sp", WEAK_STOP_NS, link_check.DEADLINE_NS)
# Above this output current of Gm1, its sensed difference times GmNormalS, the loop has not settled.
# It is a tenth of Gm1's 1 uA tail, well above what its few mV of systematic offset give.
GM1_SETTLED_A = 100e-9
PEAK_UA = 100.0
# light step of step.sp, 10 uA with its 10 ps edge centred here
STEP_AT_S = 5.005e-9
STEP_A = 10e-6
# The transimpedance's poles and shelf are fitted from a quarter bit after the step, since before
# that two poles cannot follow the transistors' delay and the slicer never samples there.
STEP_FIT_S = (0.5e-9, 10e-9)
STEP_SAMPLE_S = 0.1e-9
# the step's transimpedance must match the ac run's at 10 MHz within this fraction
STEP_AGREEMENT = 0.02
# Gm2's curve is fitted where the loop settles for the weak and the standard burst, and must hold at
# these levels
GM2_FIT_A = (5e-6, 60e-6)
GM2_LEVELS_A = (10e-6, 30e-6, 50e-6)
GM2_AGREEMENT_A = 3e-6
# integrator capacitance and series resistance at 1 MHz, far below the second stage's poles, and the
# series resistance's share of the reactance at the fast loop's crossover
CINT_FIT_HZ = 1e6
FAST_CROSSOVER_HZ = 3e6
# vint has stopped once it moves less than this over the outer tenth of range.sp's sweep
SWING_FLAT_V = 5e-3
# Beyond this step of gm1_out from its preset to its running level, the preset is broken, not offset.
STAGE_STEP_V = 0.1
# vint has left its start-up transient this long after en in dark.sp
START_SETTLED_S = 60e-9


class BenchError(Exception):
    pass


def ngspice(folder, deck):
    shutil.copy(os.path.join(DECKS, deck), os.path.join(folder, deck))
    log = os.path.join(folder, deck.replace(".sp", ".log"))
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    with open(log) as handle:
        text = handle.read()
    if result.returncode != 0 or "Error" in text or "error:" in text.lower():
        raise BenchError(f"{deck} failed, see {log}")
    return text


def echoed(text, prefix, name):
    """A value that a deck printed as 'prefix name = number'."""
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 4 and fields[0] == prefix and fields[1] == name and fields[2] == "=":
            try:
                value = float(fields[3])
            except ValueError:
                break
            if math.isfinite(value):
                return value
            break
    raise BenchError(f"no number for {prefix} {name}")


def write_includes(folder):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    receiver = os.path.join(ROOT, "build", "receiver.spice")
    for path in (header, netlist, receiver):
        if not os.path.exists(path):
            raise BenchError(f"missing {path}")
    with open(os.path.join(folder, "model_includes.spice"), "w") as handle:
        replicas = os.path.join(ROOT, "benches", "replicas.sp")
        handle.write(f"* corner, blocks, top level and replicas\n.include {header}\n.include {netlist}\n.include {receiver}\n"
                     f".include {replicas}\n")
    # each deck sets its own thread count only through .spiceinit, which signoff gives the folder
    spiceinit = os.path.join(folder, ".spiceinit")
    if not os.path.exists(spiceinit):
        kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
        shutil.copy(kit, spiceinit)
        with open(spiceinit, "a") as handle:
            handle.write("set num_threads=1\n")


def write_stimulus(folder, peak_ua=PEAK_UA, phase="worst"):
    """The link bench's light: PRBS7 from the rise of en, by default at the phase worst for the fall of fast."""
    with open(os.path.join(folder, "pd_prbs7.inc"), "w") as handle:
        subprocess.run([sys.executable, os.path.join(ROOT, "tools", "prbs7.py"), "--phase", str(phase),
                        "--start-ns", str(START_NS), "--window-end-ns", str(FAST_OFF_NS - START_NS),
                        "--high-ua", str(peak_ua)],
                       stdout=handle, check=True)
    pattern, start_ns, bit_ns = link_check.read_stimulus(os.path.join(folder, "pd_prbs7.inc"))
    with open(os.path.join(folder, "pattern.txt"), "w") as handle:
        handle.write("".join(f"{bit}\n" for bit in pattern))
    return pattern, start_ns, bit_ns


def block_parameters(folder, vdd):
    """Every model parameter, from the block decks."""
    params = {"VddaV": vdd}

    # operating point, input node and limiter
    text = ngspice(folder, "zt.sp")
    operating = {name: echoed(text, "op", name) for name in ("tia_cm", "pd_v", "vref_v", "vint_v", "gm1_out_v")}
    params["PdPerInN"] = echoed(text, "ac", "pd_per_inn")
    params["ZinOhm"] = echoed(text, "ac", "zin_ohm")
    params["PdV"] = operating["pd_v"]
    params["VrefV"] = operating["vref_v"]
    freqs, (zt_mag, _, lim_mag, _) = model_fit.read_columns(os.path.join(folder, "zt.dat"), 4)
    params["LimiterGain"] = model_fit.interpolate(freqs, lim_mag, 10e6)
    params["LimiterPoleHz"] = model_fit.bandwidth(freqs, lim_mag, params["LimiterGain"])

    with open(os.path.join(folder, "operating_point.spice"), "w") as handle:
        handle.write("* operating point of the receiver from zt.sp\n")
        handle.write("".join(f".param {name}={value:.6g}\n" for name, value in operating.items()))

    # transimpedance, its poles and its shelf, from a step of the light with the loop's correction held
    ngspice(folder, "step.sp")
    shape = tia_step(os.path.join(folder, "step.dat"))
    params["ZtOhm"], params["ZtPoleHz"], params["ZtQ"], params["ZtShelfShare"], params["ZtShelfHz"] = shape
    zt_ac = model_fit.interpolate(freqs, zt_mag, 10e6)
    if abs(abs(params["ZtOhm"]) / zt_ac - 1) > STEP_AGREEMENT:
        raise BenchError(f"the step gives {params['ZtOhm']:.0f} ohm against {zt_ac:.0f} ohm at 10 MHz in zt.sp")

    # offset loop and injector
    text = ngspice(folder, "loop.sp")
    params["InjectA"] = echoed(text, "op", "inject_a")
    sense, (normal,) = model_fit.read_columns(os.path.join(folder, "loop_normal.dat"), 1)
    sense_fast, (fast,) = model_fit.read_columns(os.path.join(folder, "loop_fast.dat"), 1)
    gm_normal = model_fit.slope_at(sense, normal, 0.0, 2e-3)
    params["Gm1TailA"] = (max(normal) - min(normal)) / 2
    gm_total = model_fit.slope_at(sense_fast, fast, 0.0, 2e-3)
    # a positive sensed difference must push current into gm1_out, so the second stage pulls vint down
    # and the correction current rises
    if gm_normal <= 0 or gm_total <= gm_normal:
        raise BenchError(f"integrator current has the wrong sign: {gm_normal:g}, {gm_total:g} A/V")
    params["GmNormalS"] = gm_normal
    params["GmFastS"] = gm_total - gm_normal
    # The fast Gm's bandwidth is the input filter's. The normal Gm adds the pole of its slow mirrors.
    freqs, (gm_fast_mag,) = model_fit.read_columns(os.path.join(folder, "loop_fast_ac.dat"), 1)
    params["SensePoleHz"] = model_fit.bandwidth(freqs, gm_fast_mag, gm_fast_mag[0])
    freqs, (gm_mag,) = model_fit.read_columns(os.path.join(folder, "loop_ac.dat"), 1)
    params["NormalPoleHz"] = model_fit.second_pole(model_fit.bandwidth(freqs, gm_mag, gm_mag[0]),
                                                   params["SensePoleHz"])
    pd_levels, (icor_pd,) = model_fit.read_columns(os.path.join(folder, "loop_pd.dat"), 1)
    params["PdKneeV"], params["PdSpanV"] = model_fit.triode_fit(pd_levels, icor_pd)
    params["Gm2TailA"], params["Gm2S"], params["Gm2OffsetV"], gm2_errors = steering_curve(
        os.path.join(folder, "loop_gm2.dat"))

    # Miller integrator, with the series resistance that the nulling resistor less the second stage's 1/gm
    # leaves, and that resistance's share of the reactance at the fast loop's crossover
    ngspice(folder, "cint.sp")
    params["CintF"], params["CintSeriesOhm"], series_share = miller_integrator(os.path.join(folder, "cint.dat"))

    # vint's limits, and its preset with gm1_out's step to its running level
    text = ngspice(folder, "range.sp")
    sense, (vint,) = model_fit.read_columns(os.path.join(folder, "range.dat"), 1)
    params["VintLowV"], params["VintHighV"] = model_fit.swing_limits(sense, vint, SWING_FLAT_V)
    params["PresetV"], stage_step = preset_level(text, operating["gm1_out_v"])
    loop = {"gm2_errors": gm2_errors, "cint_series_share": series_share, "stage_step_v": stage_step}

    # fast tail after the fall of fast at 120 ns in fade.sp: its gate ramps, so the root of its current
    # falls in a straight line
    ngspice(folder, "fade.sp")
    times, (tail, hold) = model_fit.read_columns(os.path.join(folder, "fade.dat"), 2)
    fall = 120.05e-9
    tail_on = model_fit.mean_over(times, tail, 100e-9, 120e-9)
    window = [(t - fall, math.sqrt(max(i, 0.0) / tail_on)) for t, i in zip(times, tail)
              if t > fall + 2e-9 and i > 0.05 * tail_on]
    slope, start = model_fit.line_fit([t for t, _ in window], [root for _, root in window])
    if slope >= 0:
        raise BenchError("fast tail does not fade")
    params["FadeStart"] = start * start
    params["FadeTimeS"] = -start / slope
    params["HoldDelayS"] = model_fit.crossing_time(times, hold, vdd / 2, fall, falling=True) - fall

    # limiter swing and slicer delay
    ngspice(folder, "post.sp")
    times, (clock, dout, amp) = model_fit.read_columns(os.path.join(folder, "post.dat"), 3)
    vddd = float(os.environ.get("SIGNOFF_VDDD", vdd))
    params["LimiterSwingV"] = model_fit.mean_over(times, [abs(value) for value in amp], 8e-9, 10.5e-9)
    delays = []
    for edge_ns, falling in ((11.575, False), (15.575, True), (19.575, False), (23.575, True)):
        edge = model_fit.crossing_time(times, clock, vdd / 2, edge_ns * 1e-9 - 0.2e-9, falling=False)
        delays.append(model_fit.crossing_time(times, dout, vddd / 2, edge, falling=falling) - edge)
    params["ClockToOutS"] = sum(delays) / len(delays)

    # bias start-up, in_n settling and its saturation, in the dark
    ngspice(folder, "dark.sp")
    times, (in_n, vout, itail, vref, icor, vint) = model_fit.read_columns(os.path.join(folder, "dark.dat"), 6)
    enable = (START_NS + 0.05) * 1e-9
    params["BiasStartS"] = model_fit.crossing_time(times, itail, 0.95 * itail[-1], enable, falling=False) - enable
    final = model_fit.mean_over(times, in_n, 140e-9, 160e-9)
    start, tau = model_fit.exponential_settling(times, in_n, vdd, final, 0.02, 0.5)
    params["InNFinalV"], params["InNTauS"], params["InNStartS"] = final, tau, start - enable

    # The output that the excess of in_n leaves once the correction current's share is taken out. The
    # small-signal ratio at 5 MHz (zt.sp) overstates it by about 15% while in_n settles from vdda.
    vout_final = model_fit.mean_over(times, vout, 140e-9, 160e-9)
    icor_final = model_fit.mean_over(times, icor, 140e-9, 160e-9)
    excess = [(v - final, out - vout_final - params["ZtOhm"] * (icor_final - i))
              for v, out, i in zip(in_n, vout, icor) if 3e-3 <= v - final <= 60e-3]
    params["InNGain"] = model_fit.gain_fit(excess)

    # the loop's reference, kicked down at en by the Gm2 pair's gate charge, recovers through its filter
    preset = model_fit.interpolate(times, vref, enable - 1e-9)
    window = [(t - enable, math.log(preset - v)) for t, v in zip(times, vref)
              if enable + 10e-9 <= t <= times[-1] and preset - v > 1e-4]
    slope, intercept = model_fit.line_fit([t for t, _ in window], [value for _, value in window])
    if slope >= 0:
        raise BenchError("the loop's reference does not recover after en")
    params["VrefDipV"], params["VrefTauS"] = math.exp(intercept), -1.0 / slope

    # vint's move over the second stage's start-up, less what the normal Gm integrates meanwhile
    params["StartStepV"] = model_fit.start_step(times, vint, vout, enable, START_SETTLED_S,
                                                params["GmNormalS"] / params["CintF"])

    # TIA output limits, from a dc sweep of the input current with Gm2 turned off
    ngspice(folder, "limit.sp")
    params["ZtLimitHighV"], params["ZtLimitLowV"] = output_limits(os.path.join(folder, "limit.dat"))

    # signal-strength replica against the correction current, the loop settled at the mean light
    params["RssiRatio"] = rssi_ratio(ngspice(folder, "rssi.sp"), params["GmNormalS"])
    return params, loop


def steering_curve(path):
    """Gm2TailA, Gm2S, Gm2OffsetV and the fit's error at each of GM2_LEVELS_A, from loop.sp's sweep of vint."""
    _, (offsets, currents) = model_fit.read_columns(path, 2)
    tail = max(currents) - min(currents)
    gm, centre = model_fit.steering_fit(offsets, currents, tail, *GM2_FIT_A)
    errors = model_fit.steering_errors(offsets, currents, tail, gm, centre, GM2_LEVELS_A)
    worst = max(errors.values(), key=abs)
    if abs(worst) > GM2_AGREEMENT_A:
        raise BenchError(f"the fitted steering curve is {worst * 1e6:+.1f} uA off the transistors'")
    return tail, gm, centre, errors


def miller_integrator(path):
    """CintF, CintSeriesOhm and the series part's share of the reactance at the fast loop's crossover,
    from cint.sp's response."""
    freqs, (z_real, z_imag) = model_fit.read_columns(path, 2)
    capacitance, series, _ = model_fit.integrator(freqs, z_real, z_imag, CINT_FIT_HZ, CINT_FIT_HZ)
    _, _, share = model_fit.integrator(freqs, z_real, z_imag, CINT_FIT_HZ, FAST_CROSSOVER_HZ)
    return capacitance, series, share


def preset_level(text, running_stage_v):
    """PresetV, vint - vref in power-down, and gm1_out's step from its preset to its running level.

    CINT holds vint - gm1_out when the tails start, so vint takes gm1_out's step one for one. The step is
    part of StartStepV, which dark.sp measures whole.
    """
    preset = echoed(text, "op", "preset_v")
    step = running_stage_v - echoed(text, "op", "stage_preset_v")
    if abs(step) > STAGE_STEP_V:
        raise BenchError(f"gm1_out's preset lies {step * 1e3:+.1f} mV from its running level")
    return preset, step


def tia_step(path):
    """ZtOhm, ZtPoleHz, ZtQ, ZtShelfShare and ZtShelfHz from step.sp's response to its light step."""
    times, (vout,) = model_fit.read_columns(path, 1)
    if times[-1] < STEP_AT_S + STEP_FIT_S[1] + 5e-9:
        raise BenchError(f"{path}: the run ends before the response has settled")
    before = model_fit.mean_over(times, vout, STEP_AT_S - 1e-9, STEP_AT_S - 0.1e-9)
    after = model_fit.mean_over(times, vout, times[-1] - 5e-9, times[-1])
    if after == before:
        raise BenchError(f"{path}: the step does not move the output")
    count = int(round(STEP_FIT_S[1] / STEP_SAMPLE_S))
    grid = [index * STEP_SAMPLE_S for index in range(count + 1)]
    response = [(model_fit.interpolate(times, vout, STEP_AT_S + t) - before) / (after - before) for t in grid]
    f0, q, share, tau = model_fit.fit_shelf_step(grid, response, STEP_FIT_S)
    return (after - before) / STEP_A, f0, q, share, 1 / (2 * math.pi * tau)


def output_limits(path):
    """TIA output limits above and below zero from limit.sp's sweep, whose Gm2 must carry no current."""
    currents, (vout, icor) = model_fit.read_columns(path, 2)
    if max(abs(value) for value in icor) > 0.1e-6:
        raise BenchError(f"{path}: Gm2 still carries current with vint at vdda")
    return model_fit.output_limits(currents, vout, 10e-6)


def rssi_ratio(text, gm_normal):
    """RssiRatio from the log of rssi.sp, whose loop must have settled at a true operating point."""
    if "transient op" in text.lower():
        raise BenchError("rssi.sp: the operating point did not converge and ngspice ran a transient instead")
    values = {name: echoed(text, "op", name) for name in ("icor_a", "rssi_a", "gm2_vsd_v", "sensed_v")}
    return model_fit.rssi_ratio(values["rssi_a"], values["icor_a"], values["gm2_vsd_v"],
                                gm_normal * values["sensed_v"], GM1_SETTLED_A)


def write_parameters(folder, params):
    path = os.path.join(folder, "model_params.svh")
    with open(path, "w") as handle:
        handle.write("// generated by benches/model.py from the block simulations in this folder\n")
        for name in sorted(params):
            handle.write(f"defparam dut.{name} = {params[name]:.6e};\n")
    return path


def run_model(folder, stop_ns, decisions, extra=(), peak_ua=PEAK_UA):
    image = os.path.join(folder, "receiver_model_tb.vvp")
    compile_command = ["iverilog", "-g2012", "-DMODEL_PARAMS", "-I", folder, "-o", image,
                       os.path.join(ROOT, "model", "receiver_model_tb.sv"),
                       os.path.join(ROOT, "model", "receiver_model.sv")]
    result = subprocess.run(compile_command, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"model compile failed: {result.stderr.strip()}")
    command = ["vvp", "-n", image, f"+pattern={os.path.join(folder, 'pattern.txt')}", f"+start_ns={START_NS}",
               f"+stop_ns={stop_ns}", f"+fast_on_ns={FAST_ON_NS}", f"+fast_off_ns={FAST_OFF_NS}",
               f"+peak_ua={peak_ua}", f"+decisions={decisions}", *extra]
    result = subprocess.run(command, capture_output=True, text=True, cwd=folder)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise BenchError(f"model run failed: {result.stdout.strip()} {result.stderr.strip()}")
    return result.stdout


def model_decisions(path):
    """Decisions from the model bench's file: edge time and dout at both ends of its valid window."""
    decisions = []
    try:
        with open(path) as handle:
            for number, line in enumerate(handle, 1):
                fields = line.split()
                if len(fields) != 3 or fields[1] not in "01xz" or fields[2] not in "01xz":
                    raise BenchError(f"{path}:{number}: garbled decision '{line.strip()}'")
                edge = float(fields[0])
                early, late = fields[1], fields[2]
                decisions.append((edge, int(early) if early == late and early in "01" else None))
    except OSError as error:
        raise BenchError(f"cannot read {path}: {error}")
    if not decisions:
        raise BenchError(f"{path}: no decisions")
    return decisions


def wake(decisions, pattern, start_ns, bit_ns, settled_ns=SETTLED_NS):
    latency, wake_ns, _errors, _checked = link_check.judge(decisions, pattern, start_ns, bit_ns,
                                                           deadline_ns=settled_ns)
    if wake_ns is None:
        raise BenchError("no run of 16 correct bits")
    return latency, wake_ns


def compare(folder, pattern, start_ns, bit_ns, vdd, vddd, peak_ua=PEAK_UA, run=STANDARD_RUN):
    """Transistor and model wake-up on the same light, and the correction current at the fall of fast.

    run names the transistor deck, the end of both runs and the time after en from which the bits fix
    the latency.
    """
    deck, stop_ns, settled_ns = run
    ngspice(folder, deck)
    data = os.path.join(folder, deck.replace(".sp", ".dat"))
    clock, dout, _in_n, _vout, icor = link_check.read_wrdata(data, 7)[:5]
    transistor = wake(link_check.slice_bits(clock, dout, vdd, vddd, bit_ns), pattern, start_ns, bit_ns, settled_ns)
    times = [t for t, _ in icor]
    fall = FAST_OFF_NS * 1e-9
    icor_transistor = model_fit.mean_over(times, [v * 1e6 for _, v in icor], fall - bit_ns * 1e-9, fall)

    decisions_path = os.path.join(folder, "model_decisions.txt")
    output = run_model(folder, stop_ns, decisions_path,
                       [f"+trace={os.path.join(folder, 'model_trace.txt')}", "+trace_from_ns=0"], peak_ua)
    model = wake(model_decisions(decisions_path), pattern, start_ns, bit_ns, settled_ns)
    trace_times, (_out, icor_model) = read_trace(os.path.join(folder, "model_trace.txt"))
    icor_model_mean = model_fit.mean_over(trace_times, icor_model, fall - bit_ns * 1e-9, fall)
    if "icor_fast_fall_ua" not in output:
        raise BenchError("the model printed no correction current at the fall of fast")
    return transistor, model, icor_transistor, icor_model_mean


def read_trace(path):
    times, outs, icors = [], [], []
    try:
        with open(path) as handle:
            for number, line in enumerate(handle, 1):
                fields = line.split()
                if len(fields) != 3:
                    raise BenchError(f"{path}:{number}: expected three numbers")
                t, out, icor = (float(field) for field in fields)
                times.append(t)
                outs.append(out)
                icors.append(icor)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read {path}: {error}")
    if len(times) < 3:
        raise BenchError(f"{path}: no trace")
    return times, (outs, icors)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--params-only", action="store_true")
    parser.add_argument("--peak-ua", type=float, default=PEAK_UA)
    parser.add_argument("--weak", type=int, metavar="PHASE",
                        help=f"the weak burst of {WEAK_PEAK_UA:g} uA at this PRBS7 phase, in weak.sp")
    args = parser.parse_args(argv)
    if args.weak is not None:
        args.peak_ua = WEAK_PEAK_UA

    folder = os.environ.get("SIGNOFF_DIR")
    try:
        if not folder or not os.path.isdir(folder):
            raise BenchError("SIGNOFF_DIR is not a folder")
        vdd = float(os.environ["SIGNOFF_VDD"])
        vddd = float(os.environ["SIGNOFF_VDDD"])
        write_includes(folder)
        if not args.peak_ua > 0:
            raise BenchError("the light's peak must be positive")
        if args.weak is not None and not 0 <= args.weak < prbs7.PERIOD:
            raise BenchError(f"a PRBS7 phase is 0 to {prbs7.PERIOD - 1}, not {args.weak}")
        pattern, start_ns, bit_ns = write_stimulus(folder, args.peak_ua,
                                                   "worst" if args.weak is None else args.weak)
        params, loop = block_parameters(folder, vdd)
        write_parameters(folder, params)
        for name in sorted(params):
            print(f"param {name} {params[name]:.6g}", file=sys.stderr)
        if args.params_only:
            return 0
        run = STANDARD_RUN if args.weak is None else WEAK_RUN
        (latency_t, wake_t), (latency_m, wake_m), icor_t, icor_m = compare(folder, pattern, start_ns, bit_ns,
                                                                           vdd, vddd, args.peak_ua, run)
    except (BenchError, model_fit.FitError, link_check.LinkError, KeyError, ValueError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 2

    # signoff's summary line shows the first thirty figures, and the records read theirs from it
    print(f"peak_ua = {args.peak_ua:g}")
    if args.weak is not None:
        print(f"phase = {args.weak}")
    print(f"wake_transistor_ns = {wake_t:.3f}")
    print(f"wake_model_ns = {wake_m:.3f}")
    print(f"latency_transistor_bits = {latency_t}")
    print(f"latency_model_bits = {latency_m}")
    print(f"icor_fall_ua = {icor_t:.3f}")
    print(f"icor_fall_model_ua = {icor_m:.3f}")
    print(f"icor_fall_difference_ua = {icor_m - icor_t:.3f}")
    print(f"wake_error_pct = {abs(wake_m - wake_t) / wake_t * 100:.2f}")
    print(f"zt_model_dbohm = {20 * math.log10(abs(params['ZtOhm'])):.3f}")
    print(f"zt_pole_mhz = {params['ZtPoleHz'] / 1e6:.1f}")
    print(f"zt_shelf_pct = {params['ZtShelfShare'] * 100:.2f}")
    print(f"zt_shelf_mhz = {params['ZtShelfHz'] / 1e6:.1f}")
    print(f"in_n_tau_ns = {params['InNTauS'] * 1e9:.2f}")
    print(f"bias_start_ns = {params['BiasStartS'] * 1e9:.2f}")
    print(f"fade_time_ns = {params['FadeTimeS'] * 1e9:.1f}")
    print(f"zt_limit_high_mv = {params['ZtLimitHighV'] * 1e3:.1f}")
    print(f"zt_limit_low_mv = {params['ZtLimitLowV'] * 1e3:.1f}")
    print(f"rssi_ratio = {params['RssiRatio']:.5f}")
    print(f"cint_pf = {params['CintF'] * 1e12:.3f}")
    print(f"cint_series_ohm = {params['CintSeriesOhm']:.1f}")
    print(f"cint_series_pct = {loop['cint_series_share'] * 100:.2f}")
    print(f"gm_normal_us = {params['GmNormalS'] * 1e6:.3f}")
    print(f"gm_fast_us = {params['GmFastS'] * 1e6:.1f}")
    print(f"gm2_tail_ua = {params['Gm2TailA'] * 1e6:.2f}")
    print(f"gm2_us = {params['Gm2S'] * 1e6:.1f}")
    print(f"gm2_offset_mv = {params['Gm2OffsetV'] * 1e3:.1f}")
    for level, error in sorted(loop["gm2_errors"].items()):
        print(f"gm2_error_{level * 1e6:.0f}ua = {error * 1e6:.2f}")
    print(f"preset_mv = {params['PresetV'] * 1e3:.1f}")
    print(f"start_step_mv = {params['StartStepV'] * 1e3:.1f}")
    print(f"gm1_tail_ua = {params['Gm1TailA'] * 1e6:.3f}")
    print(f"preset_stage_step_mv = {loop['stage_step_v'] * 1e3:.2f}")
    print(f"vint_low_mv = {params['VintLowV'] * 1e3:.1f}")
    print(f"vint_high_mv = {params['VintHighV'] * 1e3:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
