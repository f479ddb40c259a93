import sys
from pathlib import Path

from wink.cli import parser, run
from wink.decode import decode
from wink.errors import MeasureError
from wink.spicedata import read_wrdata

PROG = "wink.rxmeasure"


def read_bit_plan(path):
    """vdd, bit start times and expected payload from a 'key = value' file."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasureError(f"{path}: cannot read ({error.strerror})") from error
    except UnicodeDecodeError as error:
        raise MeasureError(f"{path}: not UTF-8 text (byte {error.start})") from None

    values = {}
    for number, line in enumerate(lines, 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        key, separator, value = (part.strip() for part in line.partition("="))
        if not separator or not key or not value:
            raise MeasureError(f"{path}:{number}: expected 'key = value'")
        if key not in ("vdd", "bit_starts", "payload"):
            raise MeasureError(f"{path}:{number}: unknown key '{key}'")
        if key in values:
            raise MeasureError(f"{path}:{number}: '{key}' given twice")
        values[key] = (number, value)
    missing = [key for key in ("vdd", "bit_starts", "payload") if key not in values]
    if missing:
        raise MeasureError(f"{path}: missing {', '.join(missing)}")

    try:
        number, text = values["vdd"]
        vdd = float(text)
        number, text = values["bit_starts"]
        bit_starts = [float(field) for field in text.split()]
    except ValueError:
        raise MeasureError(f"{path}:{number}: not a number in '{text}'") from None
    number, payload = values["payload"]
    if set(payload) - {"0", "1"}:
        raise MeasureError(f"{path}:{number}: payload must be a string of 0 and 1")
    return {"vdd": vdd, "bit_starts": bit_starts, "payload": [int(bit) for bit in payload]}


def measure(argv=None):
    arguments = parser(PROG, "Lock bit and payload errors of a receiver transient.")
    arguments.add_argument("wrdata", help="wrdata file with time, data, strobe and lock")
    arguments.add_argument("bits", help="key = value file with vdd, bit_starts and payload")
    arguments.add_argument("--data", default="v(data)", help="data vector (default v(data))")
    arguments.add_argument("--strobe", default="v(strobe)", help="strobe vector (default v(strobe))")
    arguments.add_argument("--lock", default="v(lock)", help="lock vector (default v(lock))")
    options = arguments.parse_args(argv)

    plan = read_bit_plan(options.bits)
    waves = read_wrdata(options.wrdata, ["time", options.data, options.strobe, options.lock])
    result = decode(
        waves["time"], waves[options.data], waves[options.strobe], waves[options.lock],
        plan["vdd"], plan["bit_starts"], plan["payload"],
    )
    return {"lock_bit": result.lock_bit, "errors": result.errors}


def main(argv=None):
    return run(PROG, measure, argv)


if __name__ == "__main__":
    sys.exit(main())
