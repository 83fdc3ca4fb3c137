"""Inputs that several test modules share."""

import pytest

from kudlna import noise_shares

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
def noise_raw(tmp_path):
    return write_case(tmp_path / "case.raw")
