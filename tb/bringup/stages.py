"""Lane bring-up outside sign-off: runs the lane script's stages on a mix of real blocks and stand-ins."""

import argparse
import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

BLOCKS = ["ser4", "txleg", "txdrv", "wckdrv", "pad", "odt", "vref_dac", "slicer", "dfe_mux", "retimer", "rdqs_rx",
          "dly_line"]
CORNERS = {
    "tt": ("TT", 0.7, 25, 0.5, 1.0),
    "ss": ("SS", 0.665, 100, 0.475, 1.15),
    "ff": ("FF", 0.735, 0, 0.525, 0.85),
}


def standin(block):
    text = (ROOT / "tb" / "bringup" / "standins.sp").read_text()
    start = text.find(f".subckt {block} ")
    if start < 0:
        return None
    return text[start:text.index(".ends", start) + 5]


def prepare(folder, corner, real):
    folder.mkdir(parents=True, exist_ok=True)
    model, vdd, temp, vddq, spread = CORNERS[corner]
    header = folder / "header.spice"
    header.write_text("\n".join([
        f"* {corner}", f".include /opt/pdk/asap7/models/ngspice/7nm_{model}.pm", f".temp {temp}",
        f".param vdd={vdd}", f".param vddq={vddq}", f".param rspread={spread}", f".param cspread={spread}",
        ".param wire=1", ""]))
    parts = []
    for block in BLOCKS:
        if block in real:
            parts.append((ROOT / "circuits" / f"{block}.sp").read_text())
        elif standin(block):
            parts.append(standin(block))
    (folder / "cells.spice").write_text("\n\n".join(parts) + "\n")
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n"
                                      "osdi /opt/pdk/asap7/models/osdi/bsimcmg.osdi\n")
    os.environ.update({"SIGNOFF_CORNER": corner, "SIGNOFF_HEADER": str(header),
                       "SIGNOFF_NETLIST": str(folder / "cells.spice"), "SIGNOFF_DIR": str(folder),
                       "SIGNOFF_VDD": str(vdd), "SIGNOFF_VDDQ": str(vddq),
                       "SPICE_USERINIT_DIR": str(folder)})


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("stage", choices=["legs", "pulse", "strobe", "write", "all"])
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--real", nargs="*", default=[])
    parser.add_argument("--folder", default="build/bringup")
    args = parser.parse_args()
    folder = ROOT / args.folder / args.corner
    prepare(folder, args.corner, args.real)
    from tb import lane
    if args.stage == "all":
        sys.exit(subprocess.call([sys.executable, str(ROOT / "tb" / "lane.py")]))
    corner = lane.Corner()
    subprocess.run([sys.executable, str(ROOT / "tb" / "channel.py"), "--out-dir", str(folder)], check=True,
                   stdout=subprocess.DEVNULL)
    channel = folder / "channel_10db.sp"
    up, down = lane.leg_sweep(corner)
    codes = {"pu": lane.nearest_code(up), "pd": lane.nearest_code(down)}
    print("legs", codes, up[codes["pu"]], down[codes["pd"]])
    if args.stage == "pulse":
        pulse = lane.pulse_response(corner, codes, channel)
        grid, responses, high, base = pulse
        print("flight ps", lane.channel_flight(grid, responses[0]) * 1e12, "high mV", high * 1e3, "base", base)
        read = lane.choose_read_codes(corner, *pulse)
        print({k: v for k, v in read.items() if k not in ("victim", "aggressors")})
    if args.stage == "write":
        text, timing = lane.write_lane(corner, codes, channel, 0)
        result = lane.write_results(corner, lane.run(corner, "write0", text), timing)
        print(result)
    if args.stage == "strobe":
        rising, falling = lane.strobe_table(corner, codes, channel, lane.STROBE_CODES[::4], "strobe_test")
        print("rising ps", (rising * 1e12).round(1))
        print("falling ps", (falling * 1e12).round(1))


if __name__ == "__main__":
    main()
