from pathlib import Path

import numpy as np
import pytest

from bias import fit, study, sweep

GATE_VOLTAGE = sweep.GATE_START + sweep.GATE_STEP * np.arange(sweep.SWEEP_POINTS)

# Values near the fitted quad, with a slower corner and a colder one.
THRESHOLD = {"tt": 0.77, "ss": 0.79, "ff": 0.75, "sf": 0.72, "fs": 0.82}
K0_AT = {-40: 66e-6, 27: 43e-6, 125: 25e-6}
SHIFT_AT = {-40: 0.10, 27: 0.0, 125: -0.15}


def device_run(device, corner, temperature, phase_ratio=0.99):
    k0 = K0_AT[temperature] * device.width / device.length
    threshold = THRESHOLD[corner] + SHIFT_AT[temperature]
    current = fit.model_current(GATE_VOLTAGE, k0, threshold, 0.03)
    gm = 30e-6
    result = sweep.DeviceRun(device, GATE_VOLTAGE, np.where(current > 0, current, 1e-12), gm, 1e-7, 5e-6,
                             0.0, 11.6e-9, "nhv_model.37", ())
    result.phase = fit.device_phase(result) * phase_ratio
    return result


def fake_runs():
    runs = []
    for corner in sweep.CORNERS:
        for temperature in sweep.TEMPERATURES:
            devices = {device.name: device_run(device, corner, temperature) for device in sweep.DEVICES}
            runs.append(sweep.Run(corner, temperature, Path("runs"), devices))
    return runs


def fake_scan():
    checks = []
    for width in (2.9, 4.0):
        for binning in (False, True):
            tripped = width == 2.9 and not binning
            checks.append(sweep.SizeCheck(width, 5.8, 2, binning, 30e-6, 2e-8 if tripped else 8e-8, 5e-6,
                                          "nhv_model.23" if tripped else "nhv_model.37",
                                          ("Fatal: Pclm = -0.198074 is not positive.",) if tripped else ()))
    return checks


def test_phase_estimate_scales_the_hand_value():
    result = device_run(sweep.DEVICES[1], "tt", 27, phase_ratio=0.9)
    # At gm/2 = pi 10 MHz 1 pF = 31.4 uS the hand lag of W = L = 5.8 um is 3.06 deg.
    assert study.phase_estimate(result, "tt") == pytest.approx(-0.9 * 3.056, rel=2e-3)


def test_report_from_synthetic_runs(tmp_path, monkeypatch):
    monkeypatch.setattr(study, "ngspice_version", lambda: "ngspice-nokit")
    runs = fake_runs()
    fits = study.fit_all(runs)
    total = sweep.Run("tt", 27, Path("total"), {device.name: device_run(device, "tt", 27)
                                                for device in sweep.DEVICES})
    kit_mode = fake_scan()[1]
    report = tmp_path / "doc" / "bias_study.md"
    study.write_report(report, runs, fake_scan(), fits, total, kit_mode, {"sweeps": 1.0, "scan": 2.0}, 2)

    text = report.read_text()
    assert "| Phase set 2, theta = 0.041, n = 1 %, v = 1 V | 0.5298 | 0.5298 | 0.3733 |" in text
    assert "| 2.9 | nhv_model.23 | 3.45 | trips | nhv_model.37 | 13.79 | passes |" in text
    assert text.count("\n| tt | 27 |") == 2  # fit table and setting table
    assert "ngspice-nokit" in text
    for picture in ("gac_pdiss.png", "fit_temperature.png"):
        assert (tmp_path / "doc" / "bias" / picture).stat().st_size > 1000


def test_report_needs_every_corner(tmp_path, monkeypatch):
    monkeypatch.setattr(study, "ngspice_version", lambda: "ngspice-nokit")
    runs = [run for run in fake_runs() if run.corner != "ss"]
    fits = study.fit_all(runs)
    with pytest.raises(KeyError):
        study.write_report(tmp_path / "report.md", runs, fake_scan(), fits, runs[0], fake_scan()[1],
                           {"sweeps": 1.0, "scan": 2.0}, 2)
