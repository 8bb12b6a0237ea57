"""ZQ comparator figures for the model's tables, and the zq_cal block bench, measured on zq_cal at one corner."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tb import spice  # noqa: E402
from tb.spice import Corner, DeckError, cpu_seconds, run  # noqa: E402

BENCH = ROOT / "tb" / "blocks" / "zq_cal.sp"

# Raw offset sigma of the comparator from its sizing (worst corner, ss), and the largest offset the design allows.
SIGMA = 1.25e-3
LARGEST = 4 * SIGMA

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LINE = re.compile(rf"ZQ (offset|resolution|polarity) ({NUMBER})")
FIELDS = ("offset", "resolution", "polarity")


# The resolution runs read cmp at fixed times, so the bench's clock must keep the SAR's spacing of 10 core cycles.
CLOCK = re.compile(r"^Vck\s+\S+\s+\S+\s+pulse\(([^)]*)\)", re.M | re.I)
SPACING = 25e-9

# The highest pull-down code whose zq node still sits above the reference, and that node's distance from it,
# which centres the offset search. The mismatch bench's ZQ deck starts the same way.
NOMINAL_PD_CODE = r"""
.control
set num_threads=1
option klu

* NOMINAL PULL-DOWN CODE
dc Vpd_code 0 63 1
let difference = v(zq) - v(xzq.ref)
set sweep = $curplot
setplot const
let pd_sweep = {$sweep}.difference
destroy all
let pd_nominal = -1
let index = 0
while index lt 64
  if pd_sweep[index] gt 0
    let pd_nominal = index
  end
  let index = index + 1
end
set pd_nominal = "$&pd_nominal"
let start_level = pd_sweep[pd_nominal]
set start_level = "$&start_level"
"""

# The table deck keeps the block bench's circuit, with its clock at the SAR's spacing, and runs only the offset
# search in swap 0 and the resolution steps, with the bench's windows and step sizes. The steps run upwards from
# 0.1 mV and stop at the first dv decided right, so a comparator without memory costs one 52.6 ns run. The
# bench's 0.05 mV step is left out: the offset search places the trip only to about 0.024 mV, and at ff that run
# stopped with a time step too small at the third clock edge.
CONTROL = NOMINAL_PD_CODE + r"""
* POLARITY IN SWAP 0
* One decision each with zq about 25 mV above and below ref, five times the largest offset. The search below
* follows the answer, so an inverted comparator is measured as such rather than pushed to a window end.
alterparam pd_trial = $pd_nominal
alterparam swap_on = 0
foreach side 1 -1
  let level = -2*$start_level + $side*0.05
  set level = "$&level"
  alterparam shift = $level
  reset
  tran 2p 450p
  let last = length(v(cmp)) - 1
  let cmp_high = v(cmp)[last] gt v(vdd)[0]/2
  set cmp_high = "$&cmp_high"
  if $side = 1
    set above_high = "$cmp_high"
  else
    set below_high = "$cmp_high"
  end
  destroy all
end
let polarity = ($above_high - $below_high)
set polarity = "$&polarity"
echo ZQ polarity $polarity

* OFFSET IN SWAP 0
let low_shift = -2*$start_level - 0.012
let high_shift = -2*$start_level + 0.012
set low = "$&low_shift"
set high = "$&high_shift"
foreach step 1 2 3 4 5 6 7 8
  let middle = ($low + $high)/2
  set middle = "$&middle"
  alterparam shift = $middle
  reset
  tran 2p 450p
  let last = length(v(cmp)) - 1
  let cmp_high = v(cmp)[last] gt v(vdd)[0]/2
  set cmp_high = "$&cmp_high"
  if $cmp_high = $above_high
    set high = "$middle"
  else
    set low = "$middle"
  end
  destroy all
end
let middle = ($low + $high)/2
set middle = "$&middle"
alterparam shift = $middle
reset
op
let trip = v(zq) - v(xzq.ref)
set trip = "$&trip"
let probe = $middle + 0.01
alterparam shift = $&probe
reset
op
let gain = (v(zq) - v(xzq.ref) - $trip)/0.01
set gain = "$&gain"
destroy all
echo ZQ offset $trip

* RESOLUTION
alterparam shift = 0
set resolution = 0
foreach dv 0.0001 0.0002 0.0005 0.001
  if $resolution = 0
    let shift_dv = $dv/$gain
    let rise_level = $middle + shift_dv
    let fall_level = $middle - shift_dv
    set rise_level = "$&rise_level"
    set fall_level = "$&fall_level"
    alterparam step1 = $rise_level
    alterparam step2 = $fall_level
    alterparam step3 = $rise_level
    reset
    tran 2p 52.6n 0 4p
    let half = v(vdd)[0]/2
    meas tran first find v(cmp) at=2.5n
    meas tran second find v(cmp) at=27.5n
    meas tran third find v(cmp) at=52.55n
    let right = ((first gt half) eq $above_high)*((second gt half) eq $below_high)*((third gt half) eq $above_high)
    set right = "$&right"
    destroy all
    if $right = 1
      set resolution = $dv
    end
  end
end
if $resolution gt 0
  echo ZQ resolution $resolution
else
  echo ZQ resolution none
end
.endc
.end
"""


class ZqError(RuntimeError):
    pass


def seconds(text):
    match = re.fullmatch(rf"({NUMBER})(p|n|u)?s?", text.strip().lower())
    if not match:
        raise ZqError(f"unreadable time {text!r}")
    return float(match[1]) * {"p": 1e-12, "n": 1e-9, "u": 1e-6, None: 1.0}[match[2]]


def clock_period(bench_text):
    """Period of the comparator clock in the bench, in seconds; a missing or odd clock line raises."""
    clocks = CLOCK.findall(bench_text)
    if len(clocks) != 1:
        raise ZqError(f"{len(clocks)} comparator clock lines in the bench")
    fields = clocks[0].split()
    if len(fields) != 7:
        raise ZqError(f"clock pulse {clocks[0]!r} does not have 7 fields")
    return seconds(fields[6])


def merged_units(netlist_text):
    """The cells with each run of zq_cal's identical single-fin units written as one device of m units.

    The units are single fins so that the mismatch bench can give each its own threshold. Merged, the table deck
    solves about 50 devices instead of 830.
    """
    try:
        return spice.merged_units(netlist_text, ["zq_cal"])
    except DeckError as error:
        raise ZqError(str(error)) from None


def table_deck(corner, bench_text, cells):
    lines = bench_text.splitlines()
    if ".control" not in lines:
        raise ZqError(f"{BENCH}: no .control section")
    period = clock_period(bench_text)
    if abs(period - SPACING) > 1e-12:
        raise ZqError(f"comparator clock every {period * 1e9:g} ns, the resolution runs expect {SPACING * 1e9:g} ns")
    circuit = "\n".join(lines[1:lines.index(".control")])
    return "\n".join(["zq table", f".include {corner.header}", f".include {cells}", circuit, CONTROL])


def parse_zq(text):
    """Offset and resolution in volts and the polarity from the deck's ZQ lines; any other ZQ line, a repeat or a
    gap raises."""
    values = {}
    for line in text.splitlines():
        if not line.startswith("ZQ"):
            continue
        match = LINE.fullmatch(line.strip())
        if not match:
            raise ZqError(f"unreadable line {line!r}")
        if match[1] in values:
            raise ZqError(f"{match[1]} printed twice")
        values[match[1]] = float(match[2])
    missing = [field for field in FIELDS if field not in values]
    if missing:
        raise ZqError(f"missing {', '.join(missing)}")
    if values["resolution"] <= 0:
        raise ZqError(f"resolution {values['resolution']} is not positive")
    if values["polarity"] not in (1.0, -1.0):
        raise ZqError("cmp decided the same with the sense input above and below the reference")
    values["polarity"] = int(values["polarity"])
    return values


def zq_table(corner):
    """Comparator raw offset, resolution and polarity at the corner, with the sigma and the largest offset of the
    design."""
    cells = corner.folder / "zq_table_cells.spice"
    cells.write_text(merged_units(corner.netlist.read_text()))
    try:
        run(corner, "zq_table", table_deck(corner, BENCH.read_text(), cells))
    except DeckError as failure:
        raise ZqError(str(failure)) from None
    values = parse_zq((corner.folder / "zq_table.log").read_text(errors="replace"))
    return {"offset": values["offset"], "resolution": values["resolution"], "sigma": SIGMA, "largest": LARGEST,
            "polarity": values["polarity"]}


# BLOCK BENCH ON MERGED UNITS
BLOCK_FIGURES = ("offset_mv", "offset_swapped_mv", "residual_offset_mv", "pd_code", "pd_code_swap0", "pd_code_swap1",
                 "pd_margin_swap0", "pd_margin_swap1", "largest_mv", "pd_code_offset_low", "pd_code_offset_high",
                 "pu_code", "pu_code_swap0", "pu_code_swap1", "pu_margin_swap0", "pu_margin_swap1",
                 "pu_code_offset_low", "pu_code_offset_high", "offset_codes_inside", "bracket_ok", "first", "second",
                 "third", "fall_delay", "rise_delay", "resolution_mv", "resolution_ok", "delay_ps")
PRINTED = re.compile(rf"(\w+)\s*=\s*({NUMBER})(?:\s.*)?")


def block_deck(corner, bench_text, cells):
    lines = bench_text.splitlines()
    if not lines or ".control" not in lines:
        raise ZqError(f"{BENCH}: no .control section")
    return "\n".join([lines[0], f".include {corner.header}", f".include {cells}", *lines[1:]]) + "\n"


def block_figures(text):
    """The block bench's printed figures in order, as (name, value); a figure never printed raises."""
    figures = []
    for line in text.splitlines():
        match = PRINTED.fullmatch(line.strip())
        if match and match[1] in BLOCK_FIGURES:
            figures.append((match[1], float(match[2])))
    missing = [name for name in BLOCK_FIGURES if name not in {name for name, _ in figures}]
    if missing:
        raise ZqError(f"the block bench printed no {', '.join(missing)}")
    return figures


def block_bench(corner):
    """The block bench's deck whole on zq_cal with merged units, with every figure the deck prints."""
    cells = corner.folder / "blk_zq_cal_cells.spice"
    cells.write_text(merged_units(corner.netlist.read_text()))
    try:
        run(corner, "blk_zq_cal", block_deck(corner, BENCH.read_text(), cells))
    except DeckError as failure:
        raise ZqError(str(failure)) from None
    return block_figures((corner.folder / "blk_zq_cal.log").read_text(errors="replace"))


if __name__ == "__main__":
    if sys.argv[1:] == ["--block"]:
        try:
            for name, value in block_bench(Corner()):
                print(f"{name} = {value:.6g}")
            print(f"cpu_s = {cpu_seconds():.1f}")
        except (ZqError, DeckError) as error:
            sys.exit(f"blk_zq_cal: {error}")
    else:
        print(zq_table(Corner()))
