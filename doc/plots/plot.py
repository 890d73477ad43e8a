# Datasheet plots from the CSV files that doc/plots/data.tcl writes
#
#   python3 doc/plots/plot.py CSV_FOLDER RUN_NAME
#
# RUN_NAME is printed under each plot, so that a picture names its run.
import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

if len(sys.argv) != 3:
    sys.exit("usage: python3 doc/plots/plot.py CSV_FOLDER RUN_NAME")
folder, run_name = sys.argv[1], sys.argv[2]
doc = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
corners = [("tt", "tt"), ("ss_cold", "ss_cold"), ("ff_hot", "ff_hot")]


def read(name):
    path = os.path.join(folder, name)
    with open(path, newline="") as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        sys.exit(f"{path} holds no data")
    return rows


def column(rows, key):
    return [float(row[key]) for row in rows]


def finish(figure, name, source):
    figure.text(0.01, 0.01, f"{source}, {run_name}", fontsize=7, color="0.4")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    figure.savefig(os.path.join(doc, name), dpi=100)
    plt.close(figure)


# code and residual against temperature
figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.2))
for corner, label in corners:
    rows = read(f"trim_{corner}.csv")
    temperature = column(rows, "temp_c")
    left.plot(temperature, column(rows, "code"), marker="o", ms=3, label=label)
    right.plot(temperature, column(rows, "residual_c"), marker="o", ms=3, label=label)
left.set_xlabel("temperature (C)")
left.set_ylabel("code at window 12")
right.set_xlabel("temperature (C)")
right.set_ylabel("error after trim at 25 and 105 C (C)")
right.axhline(2.5, color="0.6", lw=0.8, ls="--")
right.axhline(-2.5, color="0.6", lw=0.8, ls="--")
left.legend(fontsize=7)
for axis in (left, right):
    axis.grid(alpha=0.3)
finish(figure, "datasheet_code.png", "trim bench, schematic with extracted core")

# code against supply
figure, axis = plt.subplots(figsize=(4.5, 3.2))
for corner, label in corners:
    rows = read(f"supply_{corner}.csv")
    axis.plot(column(rows, "vdd_v"), column(rows, "shift_c"), marker="o", ms=3, label=label)
axis.set_xlabel("supply (V)")
axis.set_ylabel("code shift from 1.8 V at 27 C (C)")
axis.grid(alpha=0.3)
axis.legend(fontsize=7)
finish(figure, "datasheet_supply.png", "supply bench, schematic with extracted core")

# first wake
rows = read("wake.csv")
time = column(rows, "time_us")
signals = (("en", "en"), ("sleep", "sleep"), ("vdda", "VDDA"), ("bias_ready", "bias_ready"))
figure, axes = plt.subplots(len(signals), 1, sharex=True, figsize=(6, 4))
for axis, (key, label) in zip(axes, signals):
    axis.plot(time, column(rows, key), color="C0")
    axis.set_ylabel(label, rotation=0, ha="right", va="center", fontsize=8)
    axis.set_yticks([0, 1.8])
    axis.tick_params(labelsize=7)
    axis.grid(alpha=0.3)
axes[-1].set_xlabel("time (us)")
finish(figure, "datasheet_wake.png", "wake bench at tt, -40 C, schematic with extracted core")

# process code of the three sections
rows = read("process.csv")
figure, axis = plt.subplots(figsize=(4, 3))
sections = [row["section"] for row in rows]
codes = column(rows, "pcode")
axis.bar(sections, codes, color="0.5", width=0.5)
for index, code in enumerate(codes):
    axis.text(index, code + 5, f"{code:.0f}", ha="center", fontsize=8)
axis.set_xlabel("process section, 27 C, 1.8 V")
axis.set_ylabel("pcode")
axis.set_ylim(0, max(codes) * 1.2)
finish(figure, "datasheet_process.png", "process bench, schematic")
print("plots written to", doc)
