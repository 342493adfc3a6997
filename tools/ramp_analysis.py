#!/usr/bin/env python3
"""Code analysis of the meanzero-flash ramp bench.

Reads the text file that the converter's ramp bench writes with ngspice
wrdata after linearize: a header line naming the columns, then one row per
time step ('set wr_vecnames' gives the header).  Columns: time, the
differential input (named v(vinp)-v(vinn), or any name containing vinp, or
v(vid)), and the five CODE bits as voltages (0 or vddd) named code0..code4
(v(code0), xadc.code0, code_0 ...), in any order; --vid-col and --code-cols
name them explicitly.  Without
'set wr_singlescale' wrdata repeats the time column before every vector;
repeated time columns are accepted when they are identical.

For sample k (k = 0, 1, ...), with t_k = first_edge + k * period:
  input  vid_k  = the input column at t_k (linear interpolation),
  output code_k = the CODE bits at t_k + read_delay, each bit 1 at or above
                  (1 - margin) * vddd and 0 at or below margin * vddd;
                  anything between is an error,
  ideal  ideal_k = clamp(floor(vid_k / lsb) + 16, 0, 31).
The first --skip samples are dropped (reset and warm-up).  Every sample whose
read instant lies inside the file is analysed, or exactly --samples of them
when that is given.

Prints, on standard output:
  samples = N          samples analysed
  missing_codes = N    codes 0..31 never seen at the output
  worst_error_lsb = X  largest |code_k - ideal_k| over every sample
and with --against OTHER, a second run of the same record read the same way:
  differing_codes = N          samples whose codes differ between the two
  largest_code_difference = M  largest |code_k - other_k|
Exits 1 with a message on standard error for a missing, garbled or short
file, a missing column, a bit at an intermediate level at a read instant,
or fewer samples than asked.

Read delay for flash_logic: the CODE of the sample taken at rising CLK edge
k is launched at CLKL edge k + 1 + CODE_LATENCY (rtl/flash_logic_pkg.sv;
CLKL rises on the falling CLK edge, so that is 2.5 periods after t_k with
CODE_LATENCY = 1) and holds until one period later.  Read it in the middle:
--read-delay = (CODE_LATENCY + 2) * period = 3 periods, 12e-9 at 250 MS/s.

Example:
  python3 tools/ramp_analysis.py --period 4e-9 --first-edge 1.025e-9 \\
      --read-delay 12e-9 --vddd 1.8 --lsb 0.025 --skip 8 ramp.txt
"""
import argparse
import math
import re
import sys

import numpy as np

N_CODES = 32
CODE_BITS = 5
FLOOR_EPS = 1e-9          # relative guard for floor() at exact code edges


class RampError(Exception):
    """A problem with the input that makes the analysis meaningless."""


def parse_args(argv):
    p = argparse.ArgumentParser(
        description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter,
        epilog="Negative times need the '=' form, e.g. --first-edge=-1e-9.")
    p.add_argument("--period", type=float, required=True,
                   help="sampling period in seconds (4e-9 at 250 MS/s)")
    p.add_argument("--first-edge", type=float, required=True,
                   help="time of the first sampling (rising CLK) edge, s")
    p.add_argument("--read-delay", type=float, required=True,
                   help="time after a sampling edge at which its CODE is read, s "
                        "(flash_logic: (CODE_LATENCY + 2) * period = 12e-9 at 250 MS/s)")
    p.add_argument("--vddd", type=float, required=True,
                   help="digital supply: level of a CODE bit at 1, V")
    p.add_argument("--lsb", type=float, default=0.025,
                   help="input LSB, V (default 0.025)")
    p.add_argument("--skip", type=int, default=0,
                   help="samples to skip at the start (reset), default 0")
    p.add_argument("--samples", type=int, default=None,
                   help="analyse exactly this many samples after the skipped ones; "
                        "fail if the file holds fewer (default: all that fit)")
    p.add_argument("--margin", type=float, default=0.2,
                   help="a bit must be within margin*vddd of 0 or vddd at a read "
                        "instant (default 0.2)")
    p.add_argument("--vid-col", default=None,
                   help="name of the input column (default: v(vid) or the one naming vinp)")
    p.add_argument("--code-cols", default=None,
                   help="comma-separated names of CODE bits 0..4, LSB first "
                        "(default: columns named code0..code4, any prefix)")
    p.add_argument("--against", default=None,
                   help="a second wrdata file of the same record (another run's): also "
                        "print the samples whose codes differ and the largest difference")
    p.add_argument("file", help="wrdata text file")
    args = p.parse_args(argv)
    if not (args.period > 0 and math.isfinite(args.period)):
        p.error("--period must be positive")
    if not (args.vddd > 0 and math.isfinite(args.vddd)):
        p.error("--vddd must be positive")
    if not (args.lsb > 0 and math.isfinite(args.lsb)):
        p.error("--lsb must be positive")
    if args.read_delay < 0:
        p.error("--read-delay must not be negative")
    if args.skip < 0:
        p.error("--skip must not be negative")
    if args.samples is not None and args.samples <= 0:
        p.error("--samples must be positive")
    if not 0 < args.margin < 0.5:
        p.error("--margin must be between 0 and 0.5")
    return args


def read_table(path):
    """Header names and a float array (rows x columns) from a wrdata file."""
    try:
        with open(path) as f:
            lines = [ln for ln in f.read().splitlines() if ln.strip()]
    except OSError as e:
        raise RampError("cannot read %s: %s" % (path, e.strerror or e))
    except UnicodeDecodeError:
        raise RampError("%s is not a text file" % path)
    if not lines:
        raise RampError("%s is empty" % path)
    names = lines[0].split()
    if any(_is_number(n) for n in names):
        raise RampError("%s: first line is not a header naming the columns "
                        "(use 'set wr_vecnames' before wrdata)" % path)
    if len(set(n for n in names if n.lower() != "time")) != \
            len([n for n in names if n.lower() != "time"]):
        raise RampError("%s: a column name appears twice in the header" % path)
    rows = []
    for no, ln in enumerate(lines[1:], start=2):
        fields = ln.split()
        if len(fields) != len(names):
            raise RampError("%s line %d: %d fields, header has %d"
                            % (path, no, len(fields), len(names)))
        try:
            rows.append([float(x) for x in fields])
        except ValueError:
            raise RampError("%s line %d: not a number: %r" % (path, no, ln.strip()[:60]))
    if len(rows) < 2:
        raise RampError("%s: fewer than two data rows" % path)
    data = np.array(rows, dtype=float)
    if not np.all(np.isfinite(data)):
        raise RampError("%s: non-finite value (nan or inf) in the data" % path)
    return names, data


def _is_number(s):
    try:
        float(s)
        return True
    except ValueError:
        return False


def _bare(name):
    """Lower-case column name without v(...) and hierarchy prefixes."""
    n = name.lower()
    m = re.fullmatch(r"v\((.*)\)", n)
    if m:
        n = m.group(1)
    return n.split(".")[-1]


def find_columns(names, data, vid_col, code_cols, path):
    """Indices of time, input and CODE bits 0..4; checks repeated time columns."""
    time_idx = [i for i, n in enumerate(names) if n.lower() == "time"]
    if not time_idx or time_idx[0] != 0:
        raise RampError("%s: first column must be 'time' (header: %s)"
                        % (path, " ".join(names)))
    for i in time_idx[1:]:
        if not np.array_equal(data[:, i], data[:, 0]):
            raise RampError("%s: repeated time columns differ" % path)

    if vid_col is not None:
        if vid_col not in names:
            raise RampError("%s: input column %r missing (header: %s)"
                            % (path, vid_col, " ".join(names)))
        vid = names.index(vid_col)
    else:
        cands = [i for i, n in enumerate(names)
                 if "vinp" in n.lower() or _bare(n) == "vid"]
        if len(cands) != 1:
            raise RampError("%s: need exactly one input column, v(vid) or one "
                            "naming vinp such as v(vinp)-v(vinn); found %d "
                            "(header: %s); give --vid-col"
                            % (path, len(cands), " ".join(names)))
        vid = cands[0]

    if code_cols is not None:
        want = [c.strip() for c in code_cols.split(",")]
        if len(want) != CODE_BITS:
            raise RampError("--code-cols needs %d names, got %d" % (CODE_BITS, len(want)))
        bits = []
        for c in want:
            if c not in names:
                raise RampError("%s: CODE column %r missing (header: %s)"
                                % (path, c, " ".join(names)))
            bits.append(names.index(c))
    else:
        found = {}
        for i, n in enumerate(names):
            m = re.fullmatch(r"code_?([0-9]+)", _bare(n))
            if m:
                b = int(m.group(1))
                if b in found:
                    raise RampError("%s: CODE bit %d named twice" % (path, b))
                found[b] = i
        missing = [b for b in range(CODE_BITS) if b not in found]
        if missing:
            raise RampError("%s: CODE bit column(s) %s missing (header: %s)"
                            % (path, ",".join("code%d" % b for b in missing),
                               " ".join(names)))
        extra = sorted(b for b in found if b >= CODE_BITS)
        if extra:
            raise RampError("%s: unexpected CODE bit column(s) %s"
                            % (path, ",".join("code%d" % b for b in extra)))
        bits = [found[b] for b in range(CODE_BITS)]
    return vid, bits


def decode(args, path):
    """Sample indices, sampled inputs and output codes of one wrdata file."""
    names, data = read_table(path)
    vid_i, bit_i = find_columns(names, data, args.vid_col, args.code_cols, path)
    t = data[:, 0]
    if np.any(np.diff(t) <= 0):
        raise RampError("%s: time column is not strictly increasing" % path)
    t0, t1 = t[0], t[-1]

    if args.first_edge < t0:
        raise RampError("first edge %g s lies before the file starts (%g s)"
                        % (args.first_edge, t0))
    # Samples whose sampling edge and read instant both lie inside the file.
    last = math.floor((t1 - args.read_delay - args.first_edge) / args.period + 1e-9)
    avail = last + 1 - args.skip
    if args.samples is not None:
        if avail < args.samples:
            raise RampError("asked for %d samples after skipping %d, the file "
                            "holds %d (it ends at %g s)"
                            % (args.samples, args.skip, max(avail, 0), t1))
        n = args.samples
    else:
        if avail < 1:
            raise RampError("no sample fits in the file after skipping %d "
                            "(it ends at %g s)" % (args.skip, t1))
        n = avail

    k = np.arange(args.skip, args.skip + n)
    t_s = args.first_edge + k * args.period
    t_r = t_s + args.read_delay
    vid = np.interp(t_s, t, data[:, vid_i])

    lo = args.margin * args.vddd
    hi = (1.0 - args.margin) * args.vddd
    code = np.zeros(n, dtype=int)
    for b, col in enumerate(bit_i):
        v = np.interp(t_r, t, data[:, col])
        bad = np.nonzero((v > lo) & (v < hi))[0]
        if bad.size:
            i = bad[0]
            raise RampError("%s: CODE bit %d at %.4g V (between %.3g and %.3g V) at the "
                            "read instant %.6g s of sample %d (%d such reads)"
                            % (path, b, v[i], lo, hi, t_r[i], k[i], bad.size))
        code |= (v >= hi).astype(int) << b
    return k, vid, code


def analyse(args):
    k, vid, code = decode(args, args.file)
    n = len(k)
    ideal = np.floor(vid / args.lsb + FLOOR_EPS).astype(int) + N_CODES // 2
    ideal = np.clip(ideal, 0, N_CODES - 1)
    missing = N_CODES - len(set(code.tolist()))
    worst = int(np.max(np.abs(code - ideal)))
    return n, missing, worst


def compare(args):
    """Samples whose codes differ between the file and --against, and the largest difference."""
    k, vid, code = decode(args, args.file)
    k_other, vid_other, code_other = decode(args, args.against)
    if np.max(np.abs(vid - vid_other)) > 0.01 * args.lsb:
        raise RampError("%s and %s were not driven by the same input" % (args.file, args.against))
    differ = code != code_other
    return int(np.count_nonzero(differ)), int(np.max(np.abs(code - code_other)))


def main(argv=None):
    args = parse_args(sys.argv[1:] if argv is None else argv)
    try:
        n, missing, worst = analyse(args)
        if args.against:
            differing, largest = compare(args)
    except RampError as e:
        print("ramp_analysis: error: %s" % e, file=sys.stderr)
        return 1
    print("samples = %d" % n)
    print("missing_codes = %d" % missing)
    print("worst_error_lsb = %d" % worst)
    if args.against:
        print("differing_codes = %d" % differing)
        print("largest_code_difference = %d" % largest)
    return 0


if __name__ == "__main__":
    sys.exit(main())
