"""TIA alone: loop gain of the drawn TIA with the photodiode on iin and VDBA1's input on out.

A signoff command bench (cell tia). The operating point is plain Newton with the probe in place
(no transient fallback); the margins are withheld unless out sits within 30 mV of vref + 2 kOhm x
Iph dark and within 60 mV at 300 uA, where Rf's corner spread of about 10 % moves out by some
50 mV."""

import sys

from tolvane import measure

from .harness import FALLBACKS, NEWTON, BenchError, Environment, main_guard, printed, read
from .tia_loop import PROBE, SWEEP

LEVELS_UA = (0, 300)
VREF = 1.2
RF_OHM = 2e3
WINDOW_MV = {0: 30.0, 300: 60.0}

# supply through 1 Ohm, vref through 100 Ohm, the bias cell's 10 uA into ibias, the photodiode
# with 2 pF and its junction; on out VDBA1's input: its p side's 24 npn13G2 units on a 5 uA tail with VCE
# held at 0.5 V, the start-up clamp to the core's output at 1.35 V, and 10 fF of wiring
FIXTURE = """
vsup vsup 0 {{vdd}}
rsup vsup vdd 1
vrefs vrefs 0 {vref}
rref vrefs vref 100
iib vdd ibias 10u
ipd iin 0 dc {light}u
cpd iin 0 2p
dpd 0 iin photodiode
.model photodiode d(is=1e-15 cjo=0)
xdut vdd 0 iin vref out ibias fb tia
{pair}
itail tail 0 5u
ecol cq vce tail 0 1
vce vce 0 0.5
xclamp out out clamp 0 sg13_hv_nmos w=4u l=0.45u ng=1 m=1
vclamp clamp 0 1.35
cw out 0 10f
"""
PAIR = "\n".join(f"xq{k} cq out tail 0 npn13G2 Nx=1 selft=0" for k in range(1, 25))


def loop(env, light):
    tag = f"loop{light:g}"
    circuit = FIXTURE.format(vref=VREF, light=light, pair=PAIR) + PROBE
    control = [NEWTON, "op",
               "let out_v = v(out)", "echo \"out_v = $&out_v\"",
               "let idd_ua = -1e6 * i(vsup)", "echo \"idd_ua = $&idd_ua\"",
               SWEEP, f"write {tag}_v.raw v(iin) v(fb)",
               "alter @vprobe[acmag]=0", "alter @iprobe[acmag]=1",
               SWEEP, f"write {tag}_i.raw i(vprobe)"]
    output = env.run(tag, env.deck(f"tia alone, {light:g} uA", circuit, control, above="* the tia alone"))
    if FALLBACKS.search(output):
        raise BenchError(f"{tag}: ngspice left Newton ({FALLBACKS.search(output).group(0)}); see {tag}.log")
    voltage = read(env, f"{tag}_v.raw", "ac")
    current = read(env, f"{tag}_i.raw", "ac")
    into_load = -current["i(vprobe)"]
    t = measure.tian_loop_gain(-voltage["v(iin)"] / voltage["v(fb)"], (1 - into_load) / into_load)
    try:
        margin, crossing = measure.phase_margin(voltage.scale.real, t)
        gain_margin, _ = measure.gain_margin(voltage.scale.real, t)
    except measure.MeasureError as err:
        raise BenchError(f"{light:g} uA: {err}") from None
    return printed(output, "out_v"), printed(output, "idd_ua"), margin, crossing, gain_margin


def main():
    env = Environment()
    runs = {light: loop(env, light) for light in LEVELS_UA}
    sane = True
    for light, (out, idd, margin, crossing, gain_margin) in runs.items():
        error = 1e3 * (out - VREF - RF_OHM * light * 1e-6)
        print(f"tia_alone: {light:g} uA: out {out:.4f} V, {error:+.1f} mV off vref + 2 kOhm x Iph "
              f"(window {WINDOW_MV[light]:g} mV), supply {idd:.1f} uA; phase margin {margin:.2f} deg at "
              f"{crossing / 1e6:.3f} MHz, gain margin {gain_margin:.2f} dB", file=sys.stderr)
        sane &= abs(error) <= WINDOW_MV[light]
    dark, light = runs[0], runs[300]
    print(f"out_dark_v = {dark[0]:.4f}")
    print(f"out_light_v = {light[0]:.4f}")
    print(f"idd_ua = {dark[1]:.4g}")
    if not sane:
        print("tia_alone: out outside its window at dark or at 300 uA; figures withheld", file=sys.stderr)
        return 0
    worst = min(dark, light, key=lambda run: run[2])
    print(f"pm_dark_deg = {dark[2]:.3f}")
    print(f"pm_light_deg = {light[2]:.3f}")
    print(f"pm_deg = {worst[2]:.3f}")
    print(f"ugf_mhz = {worst[3] / 1e6:.4f}")
    print(f"gm_db = {min(dark[4], light[4]):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main_guard("tia_alone", main))
