# =============================================================================
# function.py  transient gain and spurs under steady drive
# =============================================================================

from meas.cli import MeasError, emit, folder, load, parser, real, run
from meas.spectrum import spur_dbc
from meas.wave import dbm, gain

COLUMNS = ("es_p", "es_n", "out_p", "out_n", "col_p", "col_n")


def main(argv=None):
    arguments = parser("transient gain and spurs of the PA")
    arguments.add_argument("--end-ns", type=float, required=True)
    arguments.add_argument("--window-ns", type=float, default=1.0)
    arguments.add_argument("--gap-ns", type=float, default=10.0)
    arguments.add_argument("--freq-ghz", type=float, required=True)
    arguments.add_argument("--drive-ns", type=float, required=True, help="time the drive starts")
    arguments.add_argument("--settle-ns", type=float, default=1.0, help="drive settling left out of the spur record")
    args = arguments.parse_args(argv)

    data = load(folder(args), "function.txt", COLUMNS, "time")
    for name in ("time",) + COLUMNS:
        real(data, name)
    end, window, gap = args.end_ns * 1e-9, args.window_ns * 1e-9, args.gap_ns * 1e-9
    drive = args.drive_ns * 1e-9
    frequency = args.freq_ghz * 1e9
    if end - gap - window < drive + args.settle_ns * 1e-9:
        raise MeasError("the early gain window starts before the drive has settled")

    # gain windows
    late = gain(data, end - window, end, frequency)
    early = gain(data, end - gap - window, end - gap, frequency)
    late_db = dbm(late[1]) - dbm(late[0])
    early_db = dbm(early[1]) - dbm(early[0])

    # spurs of the differential output, output mean and collector mean
    time = data["time"]
    signals = {"diff": data["out_p"] - data["out_n"],
               "mean": (data["out_p"] + data["out_n"]) / 2,
               "col":  (data["col_p"] + data["col_n"]) / 2}
    spurs = spur_dbc(time, signals["diff"], signals, frequency, drive + args.settle_ns * 1e-9, end)
    worst = max(spurs, key=lambda name: spurs[name][0])

    emit([("gain_db", late_db), ("gain_early_db", early_db), ("gain_delta_db", late_db - early_db),
          ("spur_dbc", spurs[worst][0]), ("spur_ghz", spurs[worst][1] / 1e9)]
         + [(f"spur_{name}_dbc", value[0]) for name, value in spurs.items()])


if __name__ == "__main__":
    raise SystemExit(run(main))
