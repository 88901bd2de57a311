"""Known answers of the model's records."""

import numpy as np
import pytest

from sissyncpump import ICP, model, records

from test_model import pump


def samples_with(residual_pct, count=30, seed=3):
    """Transistor samples around equal sources, each worse than the flat model by residual_pct."""
    generator = np.random.default_rng(seed)
    up = ICP * (1 + 0.01 * generator.standard_normal(count))
    dn = -ICP * (1 + 0.01 * generator.standard_normal(count))
    flat = pump()
    worst = np.array([records.predicted_worst(flat, u, d)[0] for u, d in zip(up, dn)]) + residual_pct
    return {"sample": np.arange(1, count + 1), "up_a": up, "dn_a": dn, "code": np.full(count, 16.0),
            "mismatch_raw_pct": worst, "mismatch_pct": worst}


def test_equal_readings_keep_code_16_and_no_mismatch():
    assert records.predicted_worst(pump(), ICP, -ICP) == (pytest.approx(0.0, abs=1e-12), 16)


def test_a_two_percent_strong_up_moves_the_code_by_four():
    worst, code = records.predicted_worst(pump(), 51e-6, -50e-6)
    assert code == 20
    assert worst == pytest.approx(0.0, abs=1e-9)


def test_the_model_curve_adds_its_change_over_the_range():
    sloped = pump(out_v=[0.7, 0.9, 1.35], up_a=[50.5e-6, 50e-6, 49.5e-6])
    worst, code = records.predicted_worst(sloped, ICP, -ICP)
    assert code == 16
    assert worst == pytest.approx(100 * 0.5e-6 / 49.75e-6, rel=1e-6)


def test_yield_follows_the_residual():
    assert records.trim_yield(pump(), samples_with(0.0))["yield_pct"] == pytest.approx(100.0)
    assert records.trim_yield(pump(), samples_with(5.0))["yield_pct"] == pytest.approx(0.0)
    middle = records.trim_yield(pump(), samples_with(2.9))
    assert 10 < middle["yield_pct"] < 90


def test_yield_repeats_with_its_seed():
    first = records.trim_yield(pump(), samples_with(2.9))
    second = records.trim_yield(pump(), samples_with(2.9))
    assert first["passing"] == second["passing"]
    assert np.array_equal(first["worst"], second["worst"])


def test_too_few_samples_fail():
    few = {name: values[:5] for name, values in samples_with(0.0).items()}
    with pytest.raises(records.RecordError):
        records.trim_yield(pump(), few)


def test_sample_file_missing_or_garbled_fails(tmp_path):
    with pytest.raises(records.RecordError):
        records.read_samples(tmp_path / "absent.csv")
    wrong_header = tmp_path / "header.csv"
    wrong_header.write_text("sample,up,dn\n1,5e-5,-5e-5\n")
    with pytest.raises(records.RecordError):
        records.read_samples(wrong_header)
    garbled = tmp_path / "garbled.csv"
    garbled.write_text("# made here\n" + ",".join(records.SAMPLE_FIELDS) + "\n1,5e-5,x,16,0.5,0.2\n")
    with pytest.raises(records.RecordError):
        records.read_samples(garbled)
    good = tmp_path / "good.csv"
    good.write_text("# made here\n" + ",".join(records.SAMPLE_FIELDS) + "\n1,5e-5,-5e-5,16,0.5,0.2\n")
    assert records.read_samples(good)["mismatch_pct"].tolist() == [0.2]


def test_samples_are_collected_from_the_trim_logs(tmp_path):
    for index, (up, dn, code) in enumerate([(49.9, -50.1, 17), (50.2, -49.8, 14)], start=1):
        folder = tmp_path / f"tt_sample_{index}"
        folder.mkdir()
        (folder / "command.log").write_text(
            f"tester: UP-only {up} uA, DN-only {dn} uA at code 16, 27 C, 1.8 V\n"
            f"code = {code}\nmismatch_raw_pct = 0.8\nmismatch_pct = 0.3\n")
    rows = records.collect_samples(str(tmp_path))
    assert [row[0] for row in rows] == [1, 2]
    assert rows[1][1] == pytest.approx(50.2e-6)
    assert rows[0][3] == "17"
    (tmp_path / "tt_sample_2" / "command.log").write_text("code = 14\n")
    with pytest.raises(records.RecordError):
        records.collect_samples(str(tmp_path))


def test_inl_over_the_period_of_a_flat_pump_is_small_and_spans_the_range():
    result = records.inl_over_period(pump(), 2e6, points=9)
    assert result["reach_ns"] == pytest.approx(245)
    assert result["gain_ua"] == pytest.approx(ICP * 1e6, rel=0.01)
    assert result["inl_pct"] < 0.1
    assert result["out_max_v"] > records.centre(pump()) + 0.1


def test_duty_record_prints_the_pair_figures_and_the_lock_offset(tmp_path, capsys):
    path = tmp_path / "parameters.json"
    pump(injection_rise_c=[1e-15, 1e-15], injection_fall_c=[0.5e-15, 0.5e-15]).save(path)
    assert records.main(["duty", str(path)]) == 0
    printed = capsys.readouterr().out
    assert "duty 0.50     +1.000     +0.500   -0.015" in printed
    assert "lock_offset_ps = -15.000" in printed
    (tmp_path / "garbled.json").write_text('{"out_v": [0.7')
    assert records.main(["duty", str(tmp_path / "garbled.json")]) == 1


def test_ripple_record_prints_each_frequency(capsys):
    assert records.main(["ripple", "--duty", "0.45"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    print(f"ripple record: {printed}")
    assert [float(printed[f"ripple_{mhz}mhz_mv"]) for mhz in (1, 2, 4)] == pytest.approx([40.99, 17.71, 7.67], abs=0.01)


def test_ripple_record_refuses_a_duty_out_of_range(capsys):
    assert records.main(["ripple", "--duty", "1.5"]) == 1
    assert "failed" in capsys.readouterr().err
