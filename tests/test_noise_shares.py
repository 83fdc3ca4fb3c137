import shutil
import subprocess
from pathlib import Path

import pytest

from kudlna import noise_shares
from kudlna.noise_shares import Bucket, NoiseShareError, Rule

CASES = Path(__file__).parent / "cases"

# the buckets of the case that conftest.write_case writes
EXPECTED = {
    "source": 56.0, "module_l": 8.5, "module_c": 0.9, "pad": 0.25, "package": 0.06, "fixture": 0.02,
    "stage1": 13.6, "m1_gate": 2.0, "m2_gate": 0.6, "stage2_gate": 1.5, "stage1_r": 5.3, "ls": 0.8,
    "ld": 0.2, "stage2": 8.93, "rf": 1.1, "bias": 0.24,
}

# rsrc and r1 in series into r2: a series resistor's share is R R2 / ((Rs + R1)(Rs + R1 + R2)),
# r2's is (Rs + R1) / (Rs + R1 + R2)
DIVIDER = {"source": 50 * 200 / (150 * 350) * 100, "upper": 100 * 200 / (150 * 350) * 100,
           "lower": 150 / 350 * 100, "bias": 0.0}
DIVIDER_BUCKETS = tuple(Bucket(name, name) for name in DIVIDER)
DIVIDER_RULES = (
    Rule("source", "r", "rsrc"),
    Rule("upper", "r", "xload.r1"),
    Rule("lower", "r", "xload.r2"),
    Rule("bias", "mr", "xbias.*"),
)


def rewritten(tmp_path, noise_raw, drop=(), rename={}, scale={}):
    """The case file with vectors dropped, renamed or scaled at every point."""
    names, values = noise_shares.read_raw(noise_raw)
    keep = [index for index, name in enumerate(names) if not any(name.startswith(prefix) for prefix in drop)]
    lines = ["Plotname: Noise Spectral Density Curves", "Flags: real", f"No. Variables: {len(keep)}",
             f"No. Points: {len(values)}", "Variables:"]
    lines += [f"\t{number}\t{rename.get(names[index], names[index])}\tvoltage-density" for number, index in enumerate(keep)]
    lines.append("Values:")
    for point, row in enumerate(values):
        lines.append(f" {point}")
        lines += [f"\t{row[index] * scale.get(names[index], 1):.15e}" for index in keep]
    path = tmp_path / "noise_2g44.raw"
    path.write_text("\n".join(lines) + "\n")
    return path


def edited(tmp_path, noise_raw, old, new, count=1):
    text = noise_raw.read_text()
    assert text.count(old) >= count
    path = tmp_path / "noise_2g44.raw"
    path.write_text(text.replace(old, new, count))
    return path


def test_case_shares_by_bucket(noise_raw):
    found = noise_shares.figures(noise_raw)
    assert list(found) == [f"noise_share_{name}_pct" for name in EXPECTED]
    for name, share in EXPECTED.items():
        assert found[f"noise_share_{name}_pct"] == pytest.approx(share, abs=1e-6)


def test_every_bucket_has_a_rule():
    assert {rule.bucket for rule in noise_shares.RULES} == {bucket.name for bucket in noise_shares.BUCKETS}


def test_gate_resistors_come_before_their_blocks():
    gates = {"xdut.xcore.xcas.rm1_poly": "m1_gate", "xdut.xcore.xcas.rm2_poly": "m2_gate",
             "xdut.xcore.xfb.rstage2_poly": "stage2_gate"}
    for path, bucket in gates.items():
        assert noise_shares.bucket_of(noise_shares.Device("", "r", path)) == bucket
    assert noise_shares.bucket_of(noise_shares.Device("", "r", "xdut.xcore.xcas.x37.x0.rbody")) == "stage1_r"
    assert noise_shares.bucket_of(noise_shares.Device("", "m", "xdut.xcore.xfb.x9.msky130_fd_pr__pfet_01v8")) == "stage2"


def test_divider_in_ngspice(tmp_path):
    shutil.copy(CASES / "noise_divider.sp", tmp_path)
    subprocess.run(["ngspice", "-b", "noise_divider.sp"], cwd=tmp_path, capture_output=True, check=True, timeout=60)
    found = noise_shares.figures(tmp_path / "noise_2g44.raw", rules=DIVIDER_RULES, buckets=DIVIDER_BUCKETS)
    for name, share in DIVIDER.items():
        assert found[f"noise_share_{name}_pct"] == pytest.approx(share, abs=0.01)


def test_unknown_source_of_a_device_is_counted_twice(tmp_path, noise_raw):
    path = edited(tmp_path, noise_raw, "xcas.x12.msky130_fd_pr__nfet_01v8.id\t", "xcas.x12.msky130_fd_pr__nfet_01v8.idnew\t")
    with pytest.raises(NoiseShareError, match="counted twice"):
        noise_shares.figures(path)


def test_a_vector_named_twice_fails(tmp_path, noise_raw):
    path = edited(tmp_path, noise_raw, "onoise_r.xmatch.rl2\t", "onoise_r.xmatch.rl1\t")
    with pytest.raises(NoiseShareError, match="named twice"):
        noise_shares.figures(path)


def test_total_that_is_not_its_sources_fails(tmp_path, noise_raw):
    # rsrc's total doubled, as if its thermal source were added in once more
    path = rewritten(tmp_path, noise_raw, scale={"onoise_rsrc": 2})
    with pytest.raises(NoiseShareError, match="onoise_rsrc is not the total"):
        noise_shares.figures(path)


def test_source_without_its_total_fails(tmp_path, noise_raw):
    path = rewritten(tmp_path, noise_raw, rename={"onoise_r.xdut.xcore.rls": "onoise_r.xdut.xcore.rls2"})
    with pytest.raises(NoiseShareError, match="onoise_r.xdut.xcore.rls_1overf has no device total"):
        noise_shares.figures(path)


def test_vector_without_a_rule_fails(tmp_path, noise_raw):
    path = rewritten(tmp_path, noise_raw, rename={"onoise_r.xiref.rout": "onoise_r.xdut.xcore.xnew.rout"},
                     drop=("onoise_r.xiref.rout_",))
    with pytest.raises(NoiseShareError, match="no rule takes 1 vectors: onoise_r.xdut.xcore.xnew.rout"):
        noise_shares.figures(path)


def test_empty_bucket_fails(tmp_path, noise_raw):
    # the netlist before stage 2's gate resistance is put in
    path = rewritten(tmp_path, noise_raw, drop=("onoise_r.xdut.xcore.xfb.rstage2_poly",))
    with pytest.raises(NoiseShareError, match="no vector in stage2_gate"):
        noise_shares.figures(path)


def test_sum_off_100_fails(tmp_path, noise_raw):
    # onoise_spectrum at 2.44 GHz is 1e-8 V/rtHz; 1.1e-8 leaves the devices 82.6%
    path = edited(tmp_path, noise_raw, "\t1.000000000000000e-08", "\t1.100000000000000e-08")
    with pytest.raises(NoiseShareError, match="sum to 82.64%"):
        noise_shares.figures(path)


def test_sum_within_tolerance_passes(tmp_path, noise_raw):
    path = edited(tmp_path, noise_raw, "\t1.000000000000000e-08", "\t1.004000000000000e-08")
    assert noise_shares.figures(path)["noise_share_source_pct"] == pytest.approx(56.0 / 1.004 ** 2, abs=1e-6)


@pytest.mark.parametrize("old, new, message", [
    ("Plotname: Noise Spectral Density Curves", "Plotname: Integrated Noise", "plot 'Integrated Noise'"),
    ("Flags: real", "Flags: complex", "flags 'complex'"),
    ("No. Points: 3", "No. Points: 4", "numbers, expected"),
    ("\t1.000000000000000e-08", "\t1.0000000000000x0e-08", "garbled number at point 1"),
    ("\t1.000000000000000e-08", "\tnan", "NaN or inf at point 1"),
    ("2.440000000000000e+09", "2.450000000000000e+09", "0 points at 2.44 GHz"),
    ("\nVariables:\n", "\nBinary:\n", "no Variables: line"),
])
def test_garbled_file_fails(tmp_path, noise_raw, old, new, message):
    with pytest.raises(NoiseShareError, match=message):
        noise_shares.figures(edited(tmp_path, noise_raw, old, new))


def test_truncated_file_fails(tmp_path, noise_raw):
    path = tmp_path / "noise_2g44.raw"
    path.write_text("\n".join(noise_raw.read_text().split("\n")[:-20]))
    with pytest.raises(NoiseShareError, match="truncated"):
        noise_shares.figures(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(NoiseShareError, match="no such file"):
        noise_shares.figures(tmp_path / "noise_2g44.raw")


def test_main_prints_figures_or_fails(tmp_path, noise_raw, capsys):
    assert noise_shares.main([str(noise_raw)]) == 0
    assert "noise_share_source_pct = 56.0000" in capsys.readouterr().out
    assert noise_shares.main([str(tmp_path / "none.raw")]) == 1
    assert "no such file" in capsys.readouterr().err
