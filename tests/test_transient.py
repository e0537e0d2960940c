import math

import numpy
import pytest

from benches import transient

TAU = 0.3e-6
STEP = 1e-9


def channel_light(t):
    """The channel deck's photocurrent: 75 uA, the square from 34 to 38 us, 300 uA from 40 to 44 us,
    dark from 54 us."""
    light = numpy.full_like(t, 75e-6)
    square = (t > 34e-6) & (t <= 38e-6)
    phase = numpy.round(t / STEP).astype(int) % 50
    light[square] = numpy.where(phase[square] < 25, 125e-6, 25e-6)
    light[(t > 40e-6) & (t <= 44e-6)] = 300e-6
    light[t > 54e-6] = 0.0
    return light


def lag(t, target, start):
    """First-order response with time constant TAU, at rest at 0 V until start."""
    out = numpy.zeros_like(target)
    decay = math.exp(-STEP / TAU)
    for k in range(1, len(t)):
        if t[k] >= start:
            out[k] = target[k] + (out[k - 1] - target[k]) * decay
    return out


def write_tran(path, vectors):
    names = list(vectors)
    points = len(vectors["time"])
    lines = ["Title: case", "Date: none", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {points}", "Variables:"]
    lines += [f"\t{i}\t{name}\tvoltage" for i, name in enumerate(names)]
    lines.append("Values:")
    columns = numpy.column_stack([vectors[n] for n in names])
    for p, row in enumerate(columns):
        lines.append(f" {p}\t" + "\n\t".join(f"{v:.12e}" for v in row))
    path.write_text("\n".join(lines) + "\n")


def channel_record(path, shift=0.4e-3, stuck=False):
    t = numpy.arange(0, 57e-6 + STEP / 2, STEP)
    light = channel_light(t)
    target = 1.2 + 2.0e3 * numpy.minimum(light, 150e-6)
    target[(t > 34e-6) & (t <= 38e-6)] += shift
    out = numpy.full_like(t, 0.05) if stuck else lag(t, target, 10e-6)
    write_tran(path, {"time": t, "v(out)": out, "v(vref)": numpy.full_like(t, 1.2), "i(vph)": light,
                      "v(rrep)": numpy.full_like(t, 0.055), "v(xdut.xbias.rb_p)": numpy.full_like(t, 0.068),
                      "v(xdut.xbias.rb_m)": numpy.full_like(t, 0.013)})
    return path


def figures(text):
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in text.splitlines() if " = " in line}


def test_channel_figures_of_a_first_order_channel(tmp_path, capsys):
    assert transient.main(["channel", str(channel_record(tmp_path / "channel.raw"))]) == 0
    found = figures(capsys.readouterr().out)
    assert found["ib_ua"] == pytest.approx(10.0)
    assert found["fit_kohm"] == pytest.approx(2.0, abs=2e-3)
    assert found["settle_us"] == pytest.approx(1e6 * TAU * math.log(1.35 / 2e-3), rel=0.01)
    # the case clips out at 1.5 V, so the step back is 150 mV
    assert found["recovery_us"] == pytest.approx(1e6 * TAU * math.log(0.15 / 2e-3), rel=0.01)
    assert found["mod_shift_signed_mv"] == pytest.approx(0.4, abs=0.03)
    assert found["mod_shift_mv"] == pytest.approx(0.4, abs=0.03)


def test_a_downward_shift_keeps_its_sign(tmp_path, capsys):
    transient.main(["channel", str(channel_record(tmp_path / "channel.raw", shift=-0.7e-3))])
    found = figures(capsys.readouterr().out)
    assert found["mod_shift_signed_mv"] == pytest.approx(-0.7, abs=0.03)
    assert found["mod_shift_mv"] == pytest.approx(0.7, abs=0.03)


def test_a_stuck_output_withholds_every_figure(tmp_path, capsys):
    assert transient.main(["channel", str(channel_record(tmp_path / "channel.raw", stuck=True))]) == 0
    text = capsys.readouterr().out
    assert "figures withheld" in text
    assert not {"dev_mv", "settle_us", "mod_shift_mv", "recovery_us"} & set(figures(text))


def test_a_cut_record_fails(tmp_path):
    path = channel_record(tmp_path / "channel.raw")
    text = path.read_text()
    path.write_text(text[:len(text) // 2])
    assert transient.main(["channel", str(path)]) == 1
    assert transient.main(["channel", str(tmp_path / "missing.raw")]) == 1
