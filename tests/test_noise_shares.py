import shutil
import subprocess
from pathlib import Path

import pytest

from kudlna import noise_shares
from kudlna.noise_shares import Bucket, NoiseShareError, Rule

CASES = Path(__file__).parent / "cases"

# One or two devices a bucket on the noise bench's own paths, each with its
# share of the output noise power (%), the same at every point of the sweep.
CASE_DEVICES = {
    "onoise_rsrc": 56.0,
    "onoise_r.xmatch.rl1": 5.0, "onoise_r.xmatch.rl2": 3.5,
    "onoise_r.xmatch.rc1": 0.5, "onoise_r.xmatch.rc2": 0.4,
    "onoise_r.xpkg.xpad.rbond": 0.2, "onoise_d.xpkg.xpad.xesd.xdnw.dsky130_fd_pr__diode_pd2nw_05v5": 0.05,
    "onoise_r.xpkg.xreturn.rreturn": 0.04, "onoise_r.xpkg.xfeed.rbond": 0.02,
    "onoise_r.xiref.rout": 0.01, "onoise_r.xpins.xtrim.xt0.rout": 0.01,
    "onoise.m.xdut.xcore.xcas.x12.msky130_fd_pr__nfet_01v8": 10.0,
    "onoise.m.xdut.xcore.xcas.x30.msky130_fd_pr__pfet_01v8": 3.6,
    "onoise_r.xdut.xcore.xcas.rm1_poly": 2.0, "onoise_r.xdut.xcore.xcas.rm2_poly": 0.6,
    "onoise_r.xdut.xcore.xfb.rstage2_poly": 1.5,
    "onoise_r.xdut.xcore.xcas.x27.x0.rbody": 4.0, "onoise_r.xdut.xcore.xcas.x27.x0.rhead": 1.3,
    "onoise_r.xdut.xcore.rls": 0.8, "onoise_r.xdut.xcore.rld": 0.2,
    "onoise.m.xdut.xcore.xfb.x60.msky130_fd_pr__nfet_01v8": 6.93,
    "onoise.m.xdut.xcore.xfb.x9.msky130_fd_pr__pfet_01v8": 2.0,
    "onoise_r.xdut.xcore.xfb.x6.x0.rbody": 1.0, "onoise_r.xdut.xcore.xfb.x6.x0.rhead": 0.1,
    "onoise.m.xdut.xcore.xbias.x0.msky130_fd_pr__pfet_01v8": 0.1,
    "onoise.m.xdut.xcore.xdac.x3.msky130_fd_pr__nfet_01v8": 0.12,
    "onoise_r.xdut.xcore.xbias.x6.x0.rbody": 0.02,
}
EXPECTED = {
    "source": 56.0, "module_l": 8.5, "module_c": 0.9, "pad": 0.25, "package": 0.06, "fixture": 0.02,
    "stage1": 13.6, "m1_gate": 2.0, "m2_gate": 0.6, "stage2_gate": 1.5, "stage1_r": 5.3, "ls": 0.8,
    "ld": 0.2, "stage2": 8.93, "rf": 1.1, "bias": 0.24,
}
# output noise at 2.36, 2.44 and 2.5 GHz
CASE_POINTS = ((2.36e9, 2e-8), (2.44e9, 1e-8), (2.5e9, 1.58113883008419e-8))


def write_case(path, devices=CASE_DEVICES):
    """An ascii raw file of the noise plot: each device's total, and its sources sharing its power."""
    vectors = [("frequency", "frequency", lambda f, out: f), ("inoise_spectrum", "voltage-density", lambda f, out: 3.1e-9)]
    for name, share in sorted(devices.items()):
        kind = name[len("onoise_")] if name.startswith("onoise_") else name[len("onoise.")]
        sources = noise_shares.SOURCES[kind]
        vectors.append((name, "voltage-density", lambda f, out, share=share: out * (share / 100) ** 0.5))
        # the power goes to the first and last sources, the rest read zero as a MOSFET's often do
        for index, source in enumerate(sorted(sources)):
            part = 0.5 if index in (0, len(sources) - 1) else 0.0
            separator = noise_shares.SEPARATORS[kind]
            vectors.append((f"{name}{separator}{source}", "voltage-density",
                            lambda f, out, share=share, part=part: out * (share / 100 * part) ** 0.5))
    vectors.append(("onoise_spectrum", "voltage-density", lambda f, out: out))

    lines = ["Title: * kudlna noise shares, a test case", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(vectors)}", f"No. Points: {len(CASE_POINTS)}", "Variables:"]
    lines += [f"\t{number}\t{name}\t{kind}" for number, (name, kind, _) in enumerate(vectors)]
    lines.append("Values:")
    for point, (frequency, out) in enumerate(CASE_POINTS):
        values = [f"{value(frequency, out):.15e}" for _, _, value in vectors]
        lines.append(f" {point}\t{values[0]}")
        lines += [f"\t{value}" for value in values[1:]]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture
def raw(tmp_path):
    return write_case(tmp_path / "case.raw")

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


def rewritten(tmp_path, raw, drop=(), rename={}, scale={}):
    """The case file with vectors dropped, renamed or scaled at every point."""
    names, values = noise_shares.read_raw(raw)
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


def edited(tmp_path, raw, old, new, count=1):
    text = raw.read_text()
    assert text.count(old) >= count
    path = tmp_path / "noise_2g44.raw"
    path.write_text(text.replace(old, new, count))
    return path


def test_case_shares_by_bucket(raw):
    found = noise_shares.figures(raw)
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


def test_unknown_source_of_a_device_is_counted_twice(tmp_path, raw):
    path = edited(tmp_path, raw, "xcas.x12.msky130_fd_pr__nfet_01v8.id\t", "xcas.x12.msky130_fd_pr__nfet_01v8.idnew\t")
    with pytest.raises(NoiseShareError, match="counted twice"):
        noise_shares.figures(path)


def test_a_vector_named_twice_fails(tmp_path, raw):
    path = edited(tmp_path, raw, "onoise_r.xmatch.rl2\t", "onoise_r.xmatch.rl1\t")
    with pytest.raises(NoiseShareError, match="named twice"):
        noise_shares.figures(path)


def test_total_that_is_not_its_sources_fails(tmp_path, raw):
    # rsrc's total doubled, as if its thermal source were added in once more
    path = rewritten(tmp_path, raw, scale={"onoise_rsrc": 2})
    with pytest.raises(NoiseShareError, match="onoise_rsrc is not the total"):
        noise_shares.figures(path)


def test_source_without_its_total_fails(tmp_path, raw):
    path = rewritten(tmp_path, raw, rename={"onoise_r.xdut.xcore.rls": "onoise_r.xdut.xcore.rls2"})
    with pytest.raises(NoiseShareError, match="onoise_r.xdut.xcore.rls_1overf has no device total"):
        noise_shares.figures(path)


def test_vector_without_a_rule_fails(tmp_path, raw):
    path = rewritten(tmp_path, raw, rename={"onoise_r.xiref.rout": "onoise_r.xdut.xcore.xnew.rout"},
                     drop=("onoise_r.xiref.rout_",))
    with pytest.raises(NoiseShareError, match="no rule takes 1 vectors: onoise_r.xdut.xcore.xnew.rout"):
        noise_shares.figures(path)


def test_empty_bucket_fails(tmp_path, raw):
    # the netlist before stage 2's gate resistance is put in
    path = rewritten(tmp_path, raw, drop=("onoise_r.xdut.xcore.xfb.rstage2_poly",))
    with pytest.raises(NoiseShareError, match="no vector in stage2_gate"):
        noise_shares.figures(path)


def test_sum_off_100_fails(tmp_path, raw):
    # onoise_spectrum at 2.44 GHz is 1e-8 V/rtHz; 1.1e-8 leaves the devices 82.6%
    path = edited(tmp_path, raw, "\t1.000000000000000e-08", "\t1.100000000000000e-08")
    with pytest.raises(NoiseShareError, match="sum to 82.64%"):
        noise_shares.figures(path)


def test_sum_within_tolerance_passes(tmp_path, raw):
    path = edited(tmp_path, raw, "\t1.000000000000000e-08", "\t1.004000000000000e-08")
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
def test_garbled_file_fails(tmp_path, raw, old, new, message):
    with pytest.raises(NoiseShareError, match=message):
        noise_shares.figures(edited(tmp_path, raw, old, new))


def test_truncated_file_fails(tmp_path, raw):
    path = tmp_path / "noise_2g44.raw"
    path.write_text("\n".join(raw.read_text().split("\n")[:-20]))
    with pytest.raises(NoiseShareError, match="truncated"):
        noise_shares.figures(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(NoiseShareError, match="no such file"):
        noise_shares.figures(tmp_path / "noise_2g44.raw")


def test_main_prints_figures_or_fails(tmp_path, raw, capsys):
    assert noise_shares.main([str(raw)]) == 0
    assert "noise_share_source_pct = 56.0000" in capsys.readouterr().out
    assert noise_shares.main([str(tmp_path / "none.raw")]) == 1
    assert "no such file" in capsys.readouterr().err
