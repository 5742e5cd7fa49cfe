import csv
import sys
from pathlib import Path

import numpy
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from kouvel import curves  # noqa: E402


def write_values(folder, skip=None, extra=None):
    (folder / "spec").mkdir(parents=True)
    with open(folder / "spec" / "values.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["row", "where", "value", "unit", "netlist"])
        writer.writerow(["ota1_gain", "tt slow=0", "70.3", "dB", "schematic"])
        for corner_index, corner in enumerate(curves.OFFSET_CORNERS):
            for sample in range(1, 31):
                if (corner, sample) != skip:
                    value = 0.001 * sample + 0.1 * corner_index
                    writer.writerow(["comparator_offset", f"{corner} slow=0 sample {sample}",
                                     f"{value:.6g}", "quantizer steps", "schematic"])
        if extra:
            writer.writerow(extra)


def test_offset_values_by_corner(tmp_path):
    write_values(tmp_path)
    seeds = curves.offset_values(tmp_path)
    assert (seeds.netlist, seeds.source, seeds.missing) == ("schematic", "values.csv", [])
    assert list(seeds.values) == curves.OFFSET_CORNERS
    assert seeds.values["ss_cold"][0] == pytest.approx(0.201)
    assert seeds.values["ff_cold"][-1] == pytest.approx(0.33)
    assert all(len(samples) == 30 for samples in seeds.values.values())


def test_missing_seed_fails(tmp_path):
    write_values(tmp_path, skip=("ss_hot", 7))
    with pytest.raises(curves.CurveError, match="ss_hot has 29 samples"):
        curves.offset_values(tmp_path)


def test_repeated_seed_fails(tmp_path):
    write_values(tmp_path, extra=["comparator_offset", "tt slow=0 sample 3", "0.1", "", "schematic"])
    with pytest.raises(curves.CurveError, match="twice"):
        curves.offset_values(tmp_path)


def write_logs(folder, stopped=None):
    # a row with a run that gave no value leaves nothing in values.csv
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n")
    for corner_index, corner in enumerate(curves.OFFSET_CORNERS):
        for sample in range(1, 31):
            run = folder / "spec" / "offset" / f"{corner}_slow_0_sample_{sample}"
            run.mkdir(parents=True)
            if (corner, sample) == stopped:
                text = "doAnalyses: TRAN:  Timestep too small; time = 4.2e-06\n"
            else:
                text = f"echo line\nabs_lsb = {0.001 * sample + 0.1 * corner_index:.6g}\n"
            (run / "run.log").write_text(text)


def test_offsets_from_logs(tmp_path):
    write_logs(tmp_path, stopped=("ss_cold", 6))
    seeds = curves.offset_values(tmp_path, netlist="schematic")
    assert seeds.source == "the runs' logs"
    assert seeds.missing == ["ss_cold sample 6 stopped with a time step too small"]
    assert len(seeds.values["ss_cold"]) == 29 and len(seeds.values["tt"]) == 30
    assert seeds.values["ss_cold"][5] == pytest.approx(0.207)


def test_logs_need_their_netlist(tmp_path):
    write_logs(tmp_path)
    with pytest.raises(curves.CurveError, match="--netlist"):
        curves.offset_values(tmp_path)


def test_missing_run_fails(tmp_path):
    with pytest.raises(curves.CurveError, match="cannot read"):
        curves.offset_values(tmp_path)


def test_crossover_known_answer():
    # one pole at 100 Hz and a gain of 1e4: unity near 1 MHz, 90 degrees from 180
    frequency = numpy.logspace(1, 9, 161)
    loop = 1e4 / (1 + 1j * frequency / 100)
    unity_hz, margin = curves.crossover(frequency, 20 * numpy.log10(abs(loop)),
                                        180 + numpy.degrees(numpy.angle(loop)))
    assert unity_hz == pytest.approx(1e6, rel=1e-3)
    assert margin == pytest.approx(90.0, abs=0.1)


def test_bode_table_without_loop_gain_fails(tmp_path):
    path = tmp_path / "ota1_bode.dat"
    path.write_text("frequency a1db\n" + "".join(f"{10 ** k} 70\n" for k in range(12)))
    with pytest.raises(curves.CurveError, match="not the ota1_ac Bode table"):
        curves.read_bode(path)
