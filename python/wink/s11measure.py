import sys

from wink.cli import parser, run
from wink.errors import MeasureError
from wink.s11 import port_impedance, s11_max_db
from wink.spicedata import read_wrdata

PROG = "wink.s11measure"


def measure(argv=None):
    arguments = parser(PROG, "Worst input S11 in a band from an .ac run.")
    arguments.add_argument("wrdata", help="wrdata file of the .ac run")
    arguments.add_argument("--band", nargs=2, type=float, required=True, metavar=("F_LOW", "F_HIGH"),
                           help="band edges in Hz")
    arguments.add_argument("--z", help="complex input impedance vector")
    arguments.add_argument("--v", help="complex port voltage vector")
    arguments.add_argument("--i", help="complex branch current of the source driving the port")
    options = arguments.parse_args(argv)

    if options.z and not (options.v or options.i):
        names = [options.z]
    elif options.v and options.i and not options.z:
        names = [options.v, options.i]
    else:
        raise MeasureError("give either --z, or both --v and --i")

    data = read_wrdata(options.wrdata, ["frequency"] + names)
    if options.z:
        z = data[options.z]
    else:
        z = port_impedance(data[options.v], data[options.i])
    return {"s11_max_db": s11_max_db(data["frequency"], z, *options.band)}


def main(argv=None):
    return run(PROG, measure, argv)


if __name__ == "__main__":
    sys.exit(main())
