#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
import tempfile

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
REPO = os.path.abspath(os.path.join(HERE, "..", ".."))
SCRIPT = os.environ.get("RAMP_ANALYSIS", os.path.join(REPO, "tools", "ramp_analysis.py"))

PERIOD = 4e-9
FIRST_EDGE = 1.025e-9
READ_DELAY = 12e-9
LAUNCH = 2.5 * PERIOD + 160e-12     # CODE bits start to move
EDGE = 100e-12
VDDD = 1.8
LSB = 0.025
DT = 10e-12
N_SAMPLES = 200

TMP = tempfile.mkdtemp(prefix="ramp_tests_")


def ideal(vid):
    return np.clip(np.floor(vid / LSB + 1e-9).astype(int) + 16, 0, 31)


def ramp_input(t):
    """Slow ramp from -0.43 V to +0.43 V over the samples (about 6 samples a code)."""
    t_end = FIRST_EDGE + N_SAMPLES * PERIOD
    return -0.43 + 0.86 * (t - FIRST_EDGE) / (t_end - FIRST_EDGE)


def make_file(name, transfer=None, n_samples=N_SAMPLES, header=None, order=None,
              repeat_time=False, bit_override=None):
    """Write a wrdata-like file; transfer(k, vid_k) -> code of sample k."""
    t_end = FIRST_EDGE + (n_samples + 4) * PERIOD
    t = np.arange(0.0, t_end, DT)
    vid = ramp_input(t)
    k_all = np.arange(n_samples + 4)
    t_s = FIRST_EDGE + k_all * PERIOD
    vid_s = ramp_input(t_s)
    codes = ideal(vid_s) if transfer is None else np.array(
        [transfer(k, v) for k, v in zip(k_all, vid_s)], dtype=int)
    cols = {"time": t, "v(vinp)-v(vinn)": vid}
    # Code k is on the bits from its launch until the launch of code k + 1,
    # with a linear edge of EDGE from the previous code.
    rel = t - FIRST_EDGE - LAUNCH
    k_on = np.floor(rel / PERIOD).astype(int)              # -1 before the first launch
    frac = np.clip((rel - k_on * PERIOD) / EDGE, 0.0, 1.0)
    padded = np.concatenate(([0], codes))                  # padded[k + 1] = code k, padded[0] = 0
    cur = padded[np.clip(k_on + 1, 0, len(codes))]
    prev = padded[np.clip(k_on, 0, len(codes))]
    for b in range(5):
        v0 = VDDD * ((prev >> b) & 1)
        v1 = VDDD * ((cur >> b) & 1)
        cols["v(code%d)" % b] = np.where(k_on < 0, 0.0, v0 + (v1 - v0) * frac)
    if bit_override is not None:
        bit_override(cols, t)
    names = list(cols) if order is None else order
    if header is not None:
        names_out = header
    else:
        names_out = names
    path = os.path.join(TMP, name)
    with open(path, "w") as f:
        if repeat_time:
            out_names = []
            for n in names[1:]:
                out_names += ["time", n]
            f.write(" ".join(out_names) + "\n")
            data = np.column_stack([c for n in names[1:] for c in (cols["time"], cols[n])])
        else:
            f.write(" ".join(names_out) + "\n")
            data = np.column_stack([cols[n] for n in names])
        np.savetxt(f, data, fmt="%.8e")
    return path


def run(path, *extra, skip=4):
    args = [sys.executable, SCRIPT, "--period", str(PERIOD), "--first-edge", str(FIRST_EDGE),
            "--read-delay", str(READ_DELAY), "--vddd", str(VDDD), "--lsb", str(LSB),
            "--skip", str(skip)] + list(extra) + [path]
    p = subprocess.run(args, capture_output=True, text=True)
    out = {}
    for line in p.stdout.splitlines():
        m = re.fullmatch(r"(\w+) = (\S+)", line.strip())
        if m:
            out[m.group(1)] = m.group(2)
    return p.returncode, out, p.stdout, p.stderr


def expect(path, missing, worst, samples=None, *extra):
    rc, out, so, se = run(path, *extra)
    assert rc == 0, "exit %d: %s" % (rc, se.strip())
    got = (int(out.get("missing_codes", -1)), int(out.get("worst_error_lsb", -1)))
    assert got == (missing, worst), "missing/worst %s, expected %s" % (got, (missing, worst))
    if samples is not None:
        assert int(out["samples"]) == samples, "samples %s" % out["samples"]


def expect_fail(path, pattern, *extra, skip=4):
    rc, out, so, se = run(path, *extra, skip=skip)
    assert rc != 0, "exit 0 for a bad input (stdout %r)" % so
    assert not out, "printed results for a bad input: %r" % so
    assert re.search(pattern, se, re.I), "message %r does not match %r" % (se.strip(), pattern)


# --- known answers ---------------------------------------------------------

def test_perfect():
    """A perfect converter: no missing code, no error, every sample counted.
    The file ends 4 periods after sample N_SAMPLES; samples 0..N_SAMPLES have
    their read instant (3 periods on) inside it, less the 4 skipped."""
    expect(make_file("perfect.txt"), 0, 0, N_SAMPLES + 1 - 4)


def test_output_format():
    rc, out, so, se = run(make_file("fmt.txt"))
    lines = so.strip().splitlines()
    assert rc == 0 and len(lines) == 3, so
    for line, key in zip(sorted(lines), ["missing_codes", "samples", "worst_error_lsb"]):
        assert re.fullmatch(re.escape(key) + r" = \d+", line), line


def test_one_code_removed():
    """Code 13 never produced (its inputs give 12): 1 missing, error 1."""
    expect(make_file("missing13.txt", lambda k, v: 12 if ideal(v) == 13 else ideal(v)), 1, 1)


def test_two_codes_removed():
    f = lambda k, v: {13: 12, 20: 21}.get(int(ideal(v)), int(ideal(v)))
    expect(make_file("missing2.txt", f), 2, 1)


def test_plus_one_offset():
    """Every code one too high (clamped at 31): code 0 missing, error 1."""
    expect(make_file("plus1.txt", lambda k, v: min(ideal(v) + 1, 31)), 1, 1)


def test_minus_two_offset():
    expect(make_file("minus2.txt", lambda k, v: max(ideal(v) - 2, 0)), 2, 2)


def test_worst_both_orders():
    """Unequal errors in both orders: the worst is taken over every sample."""
    def with_errors(first, second):
        def f(k, v):
            c = int(ideal(v))
            if k == 60:
                return int(np.clip(c + first, 0, 31))
            if k == 140:
                return int(np.clip(c + second, 0, 31))
            return c
        return f
    expect(make_file("err_p1_m3.txt", with_errors(+1, -3)), 0, 3)
    expect(make_file("err_m3_p1.txt", with_errors(-3, +1)), 0, 3)
    expect(make_file("err_p2_p1.txt", with_errors(+2, +1)), 0, 2)
    expect(make_file("err_p1_p2.txt", with_errors(+1, +2)), 0, 2)


def test_columns_any_order_and_repeated_time():
    names = ["time", "v(code4)", "v(code2)", "v(vinp)-v(vinn)", "v(code0)", "v(code3)", "v(code1)"]
    expect(make_file("order.txt", order=names), 0, 0)
    expect(make_file("reptime.txt", repeat_time=True), 0, 0)


def test_input_named_vid():
    """The converter's ramp bench names its input v(vid)."""
    names = ["time", "v(vid)", "v(code0)", "v(code1)", "v(code2)", "v(code3)", "v(code4)"]
    expect(make_file("vid.txt", header=names), 0, 0)


def test_explicit_column_names():
    names = ["time", "in", "b0", "b1", "b2", "b3", "b4"]
    expect(make_file("explicit.txt", header=names), 0, 0, None,
           "--vid-col", "in", "--code-cols", "b0,b1,b2,b3,b4")
    # --code-cols is LSB first: the reverse order must show errors
    rc, out, so, se = run(make_file("explicit_rev.txt", header=names),
                          "--vid-col", "in", "--code-cols", "b4,b3,b2,b1,b0")
    assert rc == 0 and int(out["worst_error_lsb"]) > 1, so + se


def test_samples_option():
    """--samples 50 after skipping 4: samples 4..53 only, so most codes are missing."""
    k = np.arange(4, 54)
    missing = 32 - len(set(ideal(ramp_input(FIRST_EDGE + k * PERIOD)).tolist()))
    assert 10 < missing < 31
    expect(make_file("samples.txt"), missing, 0, 50, "--samples", "50")


def test_against_another_run():
    """Two runs of one record: samples whose codes differ, and by how much, in both orders."""
    def with_errors(first, second):
        def f(k, v):
            c = int(ideal(v))
            if k == 60:
                return int(np.clip(c + first, 0, 31))
            if k == 140:
                return int(np.clip(c + second, 0, 31))
            return c
        return f
    reference = make_file("against_ref.txt")
    for name, first, second, largest in [("against_p1_m3.txt", +1, -3, 3),
                                         ("against_m3_p1.txt", -3, +1, 3),
                                         ("against_p2_m1.txt", +2, -1, 2)]:
        rc, out, so, se = run(make_file(name, with_errors(first, second)), "--against", reference)
        assert rc == 0, se
        assert (int(out["differing_codes"]), int(out["largest_code_difference"])) == (2, largest), so
    rc, out, so, se = run(reference, "--against", reference)
    assert rc == 0 and out["differing_codes"] == "0" and out["largest_code_difference"] == "0", so
    rc, out, so, se = run(make_file("against_all.txt", lambda k, v: min(ideal(v) + 1, 31)),
                          "--against", reference)
    assert rc == 0 and int(out["differing_codes"]) > 150, so


def test_against_bad_inputs():
    """A missing second file, or one driven by another input, fails with nothing printed."""
    reference = make_file("against_ref2.txt")
    rc, out, so, se = run(reference, "--against", os.path.join(TMP, "no_such_run.txt"))
    assert rc != 0 and not out and "cannot read" in se, so + se
    shifted = make_file("against_shifted.txt", header=None,
                        bit_override=lambda cols, t: cols.__setitem__("v(vinp)-v(vinn)", cols["v(vinp)-v(vinn)"] + 0.01))
    rc, out, so, se = run(reference, "--against", shifted)
    assert rc != 0 and not out and "same input" in se, so + se


# --- bad inputs --------------------------------------------------------------

def test_missing_file():
    expect_fail(os.path.join(TMP, "no_such_file.txt"), r"cannot read")


def test_empty_file():
    path = os.path.join(TMP, "empty.txt")
    open(path, "w").close()
    expect_fail(path, r"empty")


def test_header_only():
    path = os.path.join(TMP, "header_only.txt")
    with open(path, "w") as f:
        f.write("time v(vinp)-v(vinn) v(code0) v(code1) v(code2) v(code3) v(code4)\n")
    expect_fail(path, r"fewer than two data rows")


def test_no_header():
    path = make_file("noheader.txt")
    with open(path) as f:
        lines = f.readlines()
    with open(path, "w") as f:
        f.writelines(lines[1:])
    expect_fail(path, r"header")


def test_garbled_row():
    path = make_file("garbled.txt")
    with open(path) as f:
        lines = f.readlines()
    lines[500] = lines[500].replace("e", "x", 2)
    with open(path, "w") as f:
        f.writelines(lines)
    expect_fail(path, r"not a number")


def test_short_row():
    path = make_file("shortrow.txt")
    with open(path) as f:
        lines = f.readlines()
    lines[700] = " ".join(lines[700].split()[:-1]) + "\n"
    with open(path, "w") as f:
        f.writelines(lines)
    expect_fail(path, r"fields")


def test_truncated_file():
    """A file cut short in the middle of a line."""
    path = make_file("truncated.txt")
    with open(path) as f:
        text = f.read()
    with open(path, "w") as f:
        f.write(text[: len(text) // 2 + 17])
    expect_fail(path, r"fields|not a number")


def test_nan_value():
    path = make_file("nan.txt")
    with open(path) as f:
        lines = f.readlines()
    fields = lines[900].split()
    fields[1] = "nan"
    lines[900] = " ".join(fields) + "\n"
    with open(path, "w") as f:
        f.writelines(lines)
    expect_fail(path, r"non-finite")


def test_time_not_increasing():
    path = make_file("time_back.txt")
    with open(path) as f:
        lines = f.readlines()
    lines[300], lines[301] = lines[301], lines[300]
    with open(path, "w") as f:
        f.writelines(lines)
    expect_fail(path, r"increasing")


def test_missing_code_column():
    names = ["time", "v(vinp)-v(vinn)", "v(code0)", "v(code1)", "v(code2)", "v(code4)"]
    expect_fail(make_file("nocode3.txt", order=names), r"code3.*missing")


def test_missing_input_column():
    names = ["time", "v(code0)", "v(code1)", "v(code2)", "v(code3)", "v(code4)"]
    expect_fail(make_file("novid.txt", order=names), r"vinp")


def test_intermediate_level():
    """Bit 2 sits at vddd/2 around the read instant of one sample."""
    def halfway(cols, t):
        tr = FIRST_EDGE + 100 * PERIOD + READ_DELAY
        sel = (t > tr - 0.5e-9) & (t < tr + 0.5e-9)
        cols["v(code2)"][sel] = VDDD / 2
    expect_fail(make_file("half.txt", bit_override=halfway), r"bit 2.*read instant")


def test_fewer_samples_than_asked():
    expect_fail(make_file("few.txt"), r"asked for 1000 samples", "--samples", "1000")


def test_skip_beyond_file():
    expect_fail(make_file("skipall.txt"), r"no sample fits", skip=100000)


def test_first_edge_before_file():
    path = make_file("late.txt")
    rc, out, so, se = run(path, "--first-edge=-1e-9")
    assert rc != 0 and not out and "before the file starts" in se, se


# --- the tests are tight enough -------------------------------------------

MUTANTS = [
    ("LSB doubled", "vid / args.lsb", "vid / (2 * args.lsb)"),
    ("bit order swapped", "code |= (v >= hi).astype(int) << b",
     "code |= (v >= hi).astype(int) << (CODE_BITS - 1 - b)"),
    ("input sign flipped", "np.floor(vid / args.lsb", "np.floor(-vid / args.lsb"),
    ("read one sample early", "t_r = t_s + args.read_delay", "t_r = t_s + args.read_delay - args.period"),
    ("read one sample late", "t_r = t_s + args.read_delay", "t_r = t_s + args.read_delay + args.period"),
    ("worst without abs", "np.max(np.abs(code - ideal))", "np.max(code - ideal)"),
    ("worst of the last sample", "np.max(np.abs(code - ideal))", "np.abs(code - ideal)[-1]"),
    ("worst of the first sample", "np.max(np.abs(code - ideal))", "np.abs(code - ideal)[0]"),
    ("missing codes off by one", "missing = N_CODES - len(", "missing = N_CODES - 1 - len("),
    ("intermediate level accepted", "bad = np.nonzero((v > lo) & (v < hi))[0]", "bad = np.nonzero(v != v)[0]"),
    ("equal codes counted", "differ = code != code_other", "differ = code == code_other"),
    ("difference without abs", "np.max(np.abs(code - code_other))", "np.max(code - code_other)"),
    ("other input not checked", "> 0.01 * args.lsb:", "> 1e9:"),
]

KNOWN_ANSWER_TESTS = ["test_perfect", "test_one_code_removed", "test_plus_one_offset",
                      "test_minus_two_offset", "test_worst_both_orders", "test_intermediate_level",
                      "test_two_codes_removed", "test_against_another_run", "test_against_bad_inputs"]


def test_mutants_are_caught():
    global SCRIPT
    with open(SCRIPT) as f:
        source = f.read()
    survivors = []
    original = SCRIPT
    try:
        for name, old, new in MUTANTS:
            assert old in source, "mutation %r no longer applies to the script" % name
            path = os.path.join(TMP, "mutant.py")
            with open(path, "w") as f:
                f.write(source.replace(old, new))
            SCRIPT = path
            caught = False
            for t in KNOWN_ANSWER_TESTS:
                try:
                    globals()[t]()
                except AssertionError:
                    caught = True
                    break
            if not caught:
                survivors.append(name)
    finally:
        SCRIPT = original
    assert not survivors, "mutants not caught: %s" % ", ".join(survivors)


def main():
    tests = [(n, f) for n, f in sorted(globals().items()) if n.startswith("test_") and callable(f)]
    # Run the mutation check last.
    tests.sort(key=lambda nf: nf[0] == "test_mutants_are_caught")
    passed = failed = 0
    for name, fn in tests:
        try:
            fn()
            passed += 1
            print("  pass: %s" % name)
        except AssertionError as e:
            failed += 1
            print("  FAIL: %s: %s" % (name, e))
    shutil.rmtree(TMP, ignore_errors=True)
    print("ramp_analysis: %d passed, %d failed" % (passed, failed))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
