import csv
import random
import statistics
from pathlib import Path

HERE = Path(__file__).resolve().parent
SEED = 8

TEMPERATURES = (-40, 27, 125)
CORNERS = ("tt", "ss", "ff", "sf", "fs")

# made-up centres of the drv samples, in the specification's order of conditions
DRV_CENTRES = {("ss", -40): 0.10, ("ss", 125): 0.21, ("ff", -40): 0.12, ("ff", 125): 0.25,
               ("sf", -40): 0.15, ("sf", 125): 0.11, ("fs", -40): 0.30, ("fs", 125): 0.39}


def main(out=HERE / "full.csv"):
    text = (HERE / "values.csv").read_text()
    rows = list(csv.reader(text.splitlines()))
    draw = random.Random(SEED)

    # the pair signoff writes for a 3sigma row, from the samples of read_snm_mismatch
    for corner in ("sf", "ff"):
        samples = [float(row[2]) for row in rows if row[0] == "read_snm_mismatch" and row[1].startswith(f"{corner} ")]
        mean, sigma = statistics.fmean(samples), statistics.stdev(samples)
        where = f"{corner} temp=125, 3sigma of {len(samples)} samples"
        rows += [["read_snm_3sigma", where, repr(mean - 3 * sigma), "V", "layout"],
                 ["read_snm_3sigma", where, repr(mean + 3 * sigma), "V", "layout"]]

    # made up, not simulated: a gaussian spread about the committed nominal figure
    rows += [["write_margin_mismatch", f"fs temp=125 sample {sample}", f"{draw.gauss(0.552, 0.04):.3f}", "V", "layout"]
             for sample in range(1, 41)]
    rows += [["read_current_mismatch", f"ss temp=125 sample {sample}", f"{draw.gauss(139.76, 8):.4f}", "uA", "layout"]
             for sample in range(1, 41)]
    rows += [["write_noise_margin", f"{corner} temp={temp}", f"{draw.uniform(0.35, 0.55):.6f}", "V", "layout"]
             for corner in CORNERS for temp in TEMPERATURES]
    rows += [["drv", f"{corner} temp={temp} sample {sample}", f"{draw.gauss(centre, 0.015):.3f}", "V", "layout"]
             for (corner, temp), centre in DRV_CENTRES.items() for sample in range(1, 41)]

    # made up, not simulated: the pattern rows at every corner at -40 and 125 C
    conditions = [(corner, temp) for corner in CORNERS for temp in (-40, 125)]
    rows += [["pattern", f"{corner} temp={temp}", "0.0", "", "layout"] for corner, temp in conditions]
    rows += [["pattern_least_split", f"{corner} temp={temp}", f"{draw.uniform(1.2, 1.3):.4f}", "V", "layout"]
             for corner, temp in conditions]
    rows += [["pattern_read_time", f"{corner} temp={temp}", f"{draw.uniform(0.025, 0.04):.5f}", "ns", "layout"]
             for corner, temp in conditions]
    rows += [["pattern_write_time", f"{corner} temp={temp}", f"{draw.uniform(0.06, 0.09):.5f}", "ns", "layout"]
             for corner, temp in conditions]

    # the pair of drv_3sigma, from the drv samples at fs and 125 C
    samples = [float(row[2]) for row in rows if row[0] == "drv" and row[1].startswith("fs temp=125 ")]
    mean, sigma = statistics.fmean(samples), statistics.stdev(samples)
    where = f"fs temp=125, 3sigma of {len(samples)} samples"
    rows += [["drv_3sigma", where, repr(mean - 3 * sigma), "V", "layout"],
             ["drv_3sigma", where, repr(mean + 3 * sigma), "V", "layout"]]

    with open(out, "w", newline="") as made:
        made.write(f"# made by tests/cases/datasheet/make_full.py: values.csv, then from line "
                  f"{len(text.splitlines()) + 2} rows that it computed or made up\r\n")
        csv.writer(made, lineterminator="\r\n").writerows(rows)


if __name__ == "__main__":
    main()
