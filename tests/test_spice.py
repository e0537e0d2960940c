import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from tolvane.spice import SpiceOutputError, read_plot, read_raw

CASES = Path(__file__).parent / "cases"


def write_ac(path, freqs, values, title="case"):
    lines = [f"Title: {title}", "Date: none", "Plotname: AC Analysis", "Flags: complex",
             "No. Variables: 2", f"No. Points: {len(freqs)}", "Variables:",
             "\t0\tfrequency\tfrequency grid=3", "\t1\tv(out)\tvoltage", "Values:"]
    for i, (f, v) in enumerate(zip(freqs, values)):
        lines.append(f" {i}\t{f:.15e},0.000000000000000e+00")
        lines.append(f"\t{v.real:.15e},{v.imag:.15e}")
        lines.append("")
    path.write_text("\n".join(lines) + "\n")


def first_order_file(path, fc=1.5e6):
    freqs = numpy.logspace(3, 8, 401)
    write_ac(path, freqs, 1 / (1 + 1j * freqs / fc))
    return path


def test_reads_a_typed_ac_file():
    plot = read_plot(CASES / "rc_ac_typed.txt", "ac")
    assert plot.complex
    assert plot.scale.real == pytest.approx([1e5, 1e6, 1e7])
    assert plot["v(out)"][1] == pytest.approx(0.5 - 0.5j)


def test_reads_transient_real_values(tmp_path):
    path = tmp_path / "tran.raw"
    path.write_text("Title: t\nDate: none\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 2\n"
                    "No. Points: 2\nVariables:\n\t0\ttime\ttime\n\t1\tv(out)\tvoltage\nValues:\n"
                    " 0\t0.0\n\t1.2\n\n 1\t1e-9\n\t1.3\n\n")
    plot = read_plot(path, "transient")
    assert list(plot["V(OUT)"]) == [1.2, 1.3]


def test_truncated_ac_file_fails(tmp_path):
    path = first_order_file(tmp_path / "ac.raw")
    text = path.read_text()
    path.write_text(text[: len(text) * 2 // 3])
    with pytest.raises(SpiceOutputError, match="cut short"):
        read_raw(path)


def test_garbled_value_fails(tmp_path):
    path = first_order_file(tmp_path / "ac.raw")
    path.write_text(path.read_text().replace("e-01,", "e-0x,", 1))
    with pytest.raises(SpiceOutputError):
        read_raw(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(SpiceOutputError):
        read_raw(tmp_path / "none.raw")


def test_missing_vector_fails():
    with pytest.raises(SpiceOutputError):
        read_plot(CASES / "rc_ac_typed.txt")["v(in)"]


def run_cli(*args):
    return subprocess.run([sys.executable, "-m", "tolvane", *args], capture_output=True, text=True,
                          cwd=Path(__file__).parent.parent)


def test_cli_prints_the_cutoff_in_mhz(tmp_path):
    path = first_order_file(tmp_path / "ac.raw", fc=1.5e6)
    result = run_cli("ac", str(path))
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["fc_mhz"]) == pytest.approx(1.5, rel=2e-3)


@pytest.mark.parametrize("damage", ["truncate", "garble", "missing"])
def test_cli_fails_on_bad_input(tmp_path, damage):
    path = first_order_file(tmp_path / "ac.raw")
    if damage == "truncate":
        path.write_text(path.read_text()[:900])
    elif damage == "garble":
        path.write_text(path.read_text().replace("Flags: complex", "Flags complex"))
    else:
        path.unlink()
    result = run_cli("ac", str(path))
    assert result.returncode != 0
    assert "tolvane ac:" in result.stderr
