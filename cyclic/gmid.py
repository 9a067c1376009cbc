import argparse
import os
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

LENGTHS_UM = (0.45, 0.9, 1.8, 3.6)
WIDTH_UM = 10.0
VDS = 1.65
GM_ID_POINTS = (6.0, 8.0, 10.0, 12.0, 14.0, 16.0, 18.0)
DEVICES = (("sg13_hv_nmos", 1), ("sg13_hv_pmos", -1))
COLUMNS = ("device", "l_um", "gm_id", "id_w_ua_um", "gm_gds", "ft_mhz")
PARAMETERS = ("ids", "gm", "gds", "cgg")
TABLE = Path(__file__).with_name("gmid_table.csv")
COMMAND = "python3 -m cyclic.gmid"


def deck(device, sign):
    area = WIDTH_UM * 0.34
    perimeter = 2 * (WIDTH_UM + 0.34)
    lines = [f"{device} gm/ID sweep", ".lib cornerMOShv.lib mos_tt", ".temp 27", "vg g 0 0"]
    vectors = []
    for index, length in enumerate(LENGTHS_UM):
        lines.append(f"vd{index} d{index} 0 {sign * VDS}")
        lines.append(
            f"xm{index} d{index} g 0 0 {device} w={WIDTH_UM}u l={length}u ng=1 "
            f"as={area:.4g}p ad={area:.4g}p ps={perimeter:.4g}u pd={perimeter:.4g}u"
        )
        vectors += [f"@n.xm{index}.n{device}[{name}]" for name in PARAMETERS]
    lines += [
        ".control",
        "save " + " ".join(vectors),
        f"dc vg {sign * 0.2} {sign * 2.0} {sign * 0.005}",
        "wrdata sweep.txt " + " ".join(vectors),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def kit_start_file(kit):
    """The kit's ngspice start-up file, which loads its device models; a missing kit or file stops the build."""
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / kit).is_dir():
        raise SystemExit(f"gmid: kit {kit} is not in PDK_ROOT ({root or 'unset'})")
    spiceinit = Path(root) / kit / "libs.tech/ngspice/.spiceinit"
    if not spiceinit.is_file():
        raise SystemExit(f"gmid: {spiceinit} is missing, so ngspice would load no models of kit {kit}")
    return spiceinit


def simulate(device, sign, folder, kit):
    shutil.copy(kit_start_file(kit), folder / ".spiceinit")
    with open(folder / ".spiceinit", "a") as handle:
        handle.write("set num_threads=1\n")
    (folder / "sweep.sp").write_text(deck(device, sign))
    output = folder / "sweep.txt"
    output.unlink(missing_ok=True)
    result = subprocess.run(
        ["ngspice", "-b", "sweep.sp"],
        cwd=folder,
        env={**os.environ, "PDK": kit},
        capture_output=True,
        text=True,
    )
    if result.returncode != 0 or not output.exists() or "error" in result.stdout.lower():
        sys.stderr.write(result.stdout[-2000:] + result.stderr[-2000:])
        raise SystemExit(f"ngspice failed on the {device} sweep")
    # wrdata writes the sweep value before every vector
    return np.loadtxt(output)[:, 1::2]


def rows(device, data):
    for index, length in enumerate(LENGTHS_UM):
        ids, gm, gds, cgg = (np.abs(data[:, len(PARAMETERS) * index + k]) for k in range(len(PARAMETERS)))
        # keep the branch from the peak of gm/ID into strong inversion
        start = int(np.argmax(gm / ids))
        ids, gm, gds, cgg = ids[start:], gm[start:], gds[start:], cgg[start:]
        gm_id = gm / ids
        order = np.argsort(gm_id)
        for target in GM_ID_POINTS:
            if not gm_id.min() <= target <= gm_id.max():
                continue

            def at(values):
                return float(np.interp(target, gm_id[order], values[order]))

            yield device, length, target, at(ids) / WIDTH_UM * 1e6, at(gm / gds), at(gm / (2 * np.pi * cgg)) / 1e6


def main(argv=None):
    parser = argparse.ArgumentParser(description="gm/ID table of the sg13_hv devices from ngspice sweeps")
    parser.add_argument("--kit", default="ihp-sg13g2", help="kit folder under PDK_ROOT")
    parser.add_argument("--output", type=Path, default=TABLE)
    args = parser.parse_args(argv)
    kit_start_file(args.kit)
    if not args.output.parent.is_dir():
        raise SystemExit(f"gmid: the folder of {args.output} does not exist")
    table = []
    with tempfile.TemporaryDirectory(prefix="gmid_") as name:
        for device, sign in DEVICES:
            table += rows(device, simulate(device, sign, Path(name), args.kit))
    with open(args.output, "w") as handle:
        handle.write(f"# {COMMAND}: tt, 27 C, |Vds| = {VDS} V, Vsb = 0, W = {WIDTH_UM:g} um\n")
        handle.write(",".join(COLUMNS) + "\n")
        for device, length, gm_id, id_w, gm_gds, ft in table:
            handle.write(f"{device},{length:g},{gm_id:g},{id_w:.4g},{gm_gds:.4g},{ft:.4g}\n")
    print(f"wrote {args.output} ({len(table)} rows)")


if __name__ == "__main__":
    main()
