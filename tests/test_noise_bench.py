"""Noise decks: reading ngspice output and writing the pump's runs"""
import sys
from pathlib import Path

import numpy as np
import pytest

from model import noise

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import noise_sources  # noqa: E402

CELL = """* pump
.subckt cp VDD VSS up upb dn dnb iref trim0 trim1 trim2 trim3 trim4 en
+ vctrl
XMref ra iref VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=1 $ reference
XMnrm nra nbias VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=1
XMlrm lra nbleed VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=1
.ends
.subckt cpx a b
R1 a b 1k
.ends
"""


def test_device_contributions(tmp_path):
    print("reading each device's noise")
    table = tmp_path / "contributions.txt"
    table.write_text(" frequency frequency inoise_spectrum onoise.m.x1 onoise.m.x1.1overf onoise.m.x1.id"
                     " onoise_r.r1 onoise_r.r1_thermal onoise_spectrum\n"
                     " 1e3 1e3 1 2e-9 1e-9 1e-9 3e-9 3e-9 4e-9\n 1e4 1e4 1 1e-9 1e-10 1e-9 3e-9 3e-9 3e-9\n")
    frequency, names, density = noise_sources.read_contributions(table)
    assert names == ["onoise.m.x1", "onoise_r.r1"]
    assert density[0, 0] == pytest.approx(4e-18)
    assert density[1, 1] == pytest.approx(9e-18)
    table.write_text(" frequency frequency onoise_spectrum\n 1e3 1e3 1e-9\n")
    with pytest.raises(noise.NoiseError, match="no device"):
        noise_sources.read_contributions(table)
    table.write_text(" frequency frequency onoise.m.x1\n 1e3 1e3\n")
    with pytest.raises(noise.NoiseError, match="fields"):
        noise_sources.read_contributions(table)


def test_missing_or_garbled_noise_output(tmp_path):
    print("reading missing, empty and garbled .noise output")
    good = tmp_path / "good.txt"
    good.write_text(" 1.0e3  2.0e-10\n 1.0e4  1.0e-10\n")
    frequency, density = noise_sources.read_spectrum(good)
    assert density[0] == pytest.approx(4e-20)
    with pytest.raises(noise.NoiseError, match="not found"):
        noise_sources.read_spectrum(tmp_path / "absent.txt")
    empty = tmp_path / "empty.txt"
    empty.write_text("\n")
    with pytest.raises(noise.NoiseError, match="no data"):
        noise_sources.read_spectrum(empty)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" 1.0e3  2.0e-10\n 1.0e4  nan-ish\n")
    with pytest.raises(noise.NoiseError, match="not a number"):
        noise_sources.read_spectrum(garbled)
    short = tmp_path / "short.txt"
    short.write_text(" 1.0e3  2.0e-10\n 1.0e4\n")
    with pytest.raises(noise.NoiseError, match="fields"):
        noise_sources.read_spectrum(short)
    backwards = tmp_path / "backwards.txt"
    backwards.write_text(" 1.0e4  2.0e-10\n 1.0e3  1.0e-10\n")
    with pytest.raises(noise.NoiseError, match="increase"):
        noise_sources.read_spectrum(backwards)




def write_noise(path, columns, rows):
    path.write_text(" " + " ".join(columns) + "\n" + "".join(" " + " ".join(str(value) for value in row) + "\n"
                                                         for row in rows))


def test_device_noise_with_flicker(tmp_path):
    print("reading each device's total and flicker noise")
    table = tmp_path / "pump_output.txt"
    columns = ["frequency", "frequency", "inoise_spectrum", "onoise.m.xcp.xmref.m", "onoise.m.xcp.xmref.m.1overf",
               "onoise.m.xcp.xmref.m.id", "onoise_r.xcp.xrz.x0.rbody", "onoise_r.xcp.xrz.x0.rbody_1overf",
               "onoise_r.xcp.xrz.x0.rbody_thermal", "onoise_spectrum"]
    write_noise(table, columns, [[1e3, 1e3, 1, 5e-12, 4e-12, 3e-12, 2e-12, 0, 2e-12, 6e-12],
                                 [1e4, 1e4, 1, 4e-12, 2e-12, 3.4641e-12, 1e-12, 0, 1e-12, 5e-12]])
    frequency, devices, total = noise_sources.read_device_noise(table)
    assert list(frequency) == [1e3, 1e4]
    assert sorted(devices) == ["m.xcp.xmref.m", "r.xcp.xrz.x0.rbody"]
    assert devices["m.xcp.xmref.m"][0][0] == pytest.approx(25e-24)
    assert devices["m.xcp.xmref.m"][1][0] == pytest.approx(16e-24)
    assert devices["r.xcp.xrz.x0.rbody"][1][1] == 0
    assert total[1] == pytest.approx(25e-24)

    # More flicker than noise, a missing total and a garbled row fail
    write_noise(table, columns, [[1e3, 1e3, 1, 3e-12, 4e-12, 3e-12, 2e-12, 0, 2e-12, 6e-12]])
    with pytest.raises(noise.NoiseError, match="more flicker"):
        noise_sources.read_device_noise(table)
    write_noise(table, columns[:-1], [[1e3, 1e3, 1, 5e-12, 4e-12, 3e-12, 2e-12, 0, 2e-12]])
    with pytest.raises(noise.NoiseError, match="onoise_spectrum"):
        noise_sources.read_device_noise(table)
    write_noise(table, columns, [[1e3, 1e3, 1, 5e-12, 4e-12, 3e-12, 2e-12, 0, 2e-12, "x"]])
    with pytest.raises(noise.NoiseError, match="not a number"):
        noise_sources.read_device_noise(table)
    with pytest.raises(noise.NoiseError, match="not found"):
        noise_sources.read_device_noise(tmp_path / "absent.txt")


def test_transfer_of_an_injection(tmp_path):
    print("reading a line's transfer to the output")
    table = tmp_path / "pump_transfer_nbias.txt"
    columns = ["frequency", "vhold#branch", "vhold#branch", "v(nbias)", "v(nbias)"]
    write_noise(table, columns, [[1e3, -2e-4, 1e-4, 2.0, 0.0], [1e4, 0.0, -1e-4, 0.0, 1.0]])
    frequency, transfer = noise_sources.read_transfer(table, "vhold#branch", "v(nbias)")
    assert transfer == pytest.approx(np.array([-1e-4 + 0.5e-4j, -1e-4 + 0j]))
    with pytest.raises(noise.NoiseError, match="columns"):
        noise_sources.read_transfer(table, "vhold#branch", "v(nbleed)")
    write_noise(table, columns, [[1e3, -2e-4, 1e-4, 0.0, 0.0]])
    with pytest.raises(noise.NoiseError, match="no voltage"):
        noise_sources.read_transfer(table, "vhold#branch", "v(nbias)")


def test_probe_cell_brings_out_the_lines():
    print("copying cp with its gate lines as ports")
    text, ports = noise_sources.probe_cell(CELL, "cp", ("iref", "nbias", "nbleed"))
    assert ports[-3:] == ["vctrl", "nbias", "nbleed"]
    assert text.splitlines()[0] == (".subckt cp_lines VDD VSS up upb dn dnb iref trim0 trim1 trim2 trim3 trim4 en "
                                    "vctrl nbias nbleed")
    assert "XMlrm lra nbleed" in text and text.endswith(".ends\n") and "R1" not in text
    with pytest.raises(noise.NoiseError, match="no node pcas"):
        noise_sources.probe_cell(CELL, "cp", ("iref", "pcas"))
    with pytest.raises(noise.NoiseError, match="no subcircuit"):
        noise_sources.probe_cell(CELL, "pfd", ("iref",))


def test_pump_setting_runs_every_line(monkeypatch):
    print("writing one switch state's control lines")
    monkeypatch.setenv("SIGNOFF_VDD", "1.62")
    _, ports = noise_sources.probe_cell(CELL, "cp", ("iref", "nbias", "nbleed"))
    monkeypatch.setattr(noise_sources, "PUMP_LINES", ("iref", "nbias", "nbleed"))
    setting = noise_sources.pump_setting(ports, 13, 0.76, 1, 0).splitlines()
    assert ".param t0=1 t1=0 t2=1 t3=1 t4=0" in setting
    assert "xcp VDD 0 up upb dn dnb iref_cp trim0 trim1 trim2 trim3 trim4 VDD vctrl nbias nbleed cp_lines" in setting
    assert "iinj_iref 0 iref_cp dc 0 ac 0" in setting

    # Each noise run writes its spectrum plot, not the integrated one after it
    runs = [index for index, line in enumerate(setting) if line.startswith("noise ")]
    assert [setting[index + 1] for index in runs] == ["setplot noise1", "setplot noise3", "setplot noise5", "setplot noise7"]
    assert setting[runs[1]].startswith("noise v(iref_cp) vhold")
    assert "wrdata pump_transfer_nbleed.txt vhold#branch v(nbleed)" in setting
    with pytest.raises(noise.NoiseError, match="spare"):
        noise_sources.pump_setting(ports + ["spare"], 13, 0.76, 1, 0)


def test_pump_part_names():
    print("naming the pump's contributors")
    assert noise_sources.pump_part("m.xcp.xmum3.msky130_fd_pr__pfet_01v8", None) == "xmum"
    assert noise_sources.pump_part("m.xcp.xmlrm.msky130_fd_pr__nfet_01v8", "nbleed") == "nbleed line: xmlrm"
    assert noise_sources.pump_part("r.xbias.xrr1.x0.rbody", "iref") == "iref line: bias block"
    with pytest.raises(noise.NoiseError):
        noise_sources.pump_part("m1", None)
