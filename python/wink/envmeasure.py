import sys

from wink.cli import parser, run
from wink.envelope import CARRIER_HZ, peak_amplitude, residue_pct
from wink.spicedata import read_wrdata

PROG = "wink.envmeasure"


def measure(argv=None):
    arguments = parser(PROG, "Peak RF amplitude in a window, or the residue in a later window.")
    arguments.add_argument("wrdata", help="wrdata file of the transient")
    arguments.add_argument("--signal", required=True, help="RF vector, e.g. v(tp,tn)")
    arguments.add_argument("--peak", nargs=2, type=float, required=True, metavar=("START", "STOP"),
                           help="window of the peak in s")
    arguments.add_argument("--next", nargs=2, type=float, metavar=("START", "STOP"),
                           help="later window in s; gives residue_pct instead of peak_v")
    arguments.add_argument("--carrier", type=float, default=CARRIER_HZ,
                           help=f"carrier frequency in Hz (default {CARRIER_HZ:g})")
    options = arguments.parse_args(argv)

    waves = read_wrdata(options.wrdata, ["time", options.signal])
    t, v = waves["time"], waves[options.signal]
    if options.next:
        return {"residue_pct": residue_pct(t, v, options.peak, options.next, options.carrier)}
    return {"peak_v": peak_amplitude(t, v, *options.peak, options.carrier)}


def main(argv=None):
    return run(PROG, measure, argv)


if __name__ == "__main__":
    sys.exit(main())
