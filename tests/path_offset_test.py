#!/usr/bin/env python3
"""Tests of the path-offset reader"""

import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "tests"))
from path_offset import read_samples, spread  # noqa: E402
from harness import run_all  # noqa: E402


def runs(folder, texts):
    """Write one run log a sample, as signoff sim leaves them."""
    for number, text in enumerate(texts, 1):
        log = Path(folder) / f"spec/offset/tt_range_hi_1.0_vin_1.3_sample_{number}/run.log"
        log.parent.mkdir(parents=True)
        log.write_text(text)
    return Path(folder)


def known_values():
    # Samples of +10, -20 and +40 mV have a mean of +10 mV and a sigma of 30 mV.
    with tempfile.TemporaryDirectory() as folder:
        values, failures = read_samples(runs(folder, ["offset_mv = 10\n", "offset_mv = -20\n", "alive\noffset_mv = 4.0e+01\n"]))
    assert not failures, failures
    mean, sigma = spread(values)
    assert abs(mean - 10) < 1e-9 and abs(sigma - 30) < 1e-9, (mean, sigma)


def sign_kept():
    with tempfile.TemporaryDirectory() as folder:
        values, _ = read_samples(runs(folder, ["offset_mv = -5\n", "offset_mv = -7\n"]))
    assert spread(values)[0] == -6, values


def missing(texts):
    """Return how many runs read_samples finds without a figure, or None where it refuses the folder."""
    with tempfile.TemporaryDirectory() as folder:
        try:
            return len(read_samples(runs(folder, texts))[1])
        except RuntimeError:
            return None


def bad_runs_listed():
    assert missing([]) is None, "no runs at all"
    assert missing(["offset_mv = 1\n", "orisrd is not alive, so no figure is printed\n"]) == 1, "a run without a figure"
    assert missing(["offset_mv = 1\n", "offset_mv = nan\n"]) == 1, "a figure that is not a number"
    assert missing(["offset_mv = 1\n", "Note: Transient op started\noffset_mv = 2\n"]) == 1, "a fallback operating point"
    assert missing(["Timestep too small\n", "offset_mv = 2\n"]) == 1, "a run that stopped"
    try:
        spread([1.0])
    except RuntimeError:
        pass
    else:
        raise AssertionError("a single sample gave a sigma")


def main():
    return run_all((known_values, sign_kept, bad_runs_listed))


if __name__ == "__main__":
    sys.exit(main())
