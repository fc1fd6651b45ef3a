"""Series switch resistance while READY is high, and READY's return after a supply sag."""

import sys

import numpy as np

import waves
from wakeup import settling

SCRIPT = "sag.py"


def high(value, supply):
    return value > supply / 2


def main():
    table = waves.read_table(waves.run_file("sag.txt"),
                               ("time", "out", "ready", "en", "supply", "oe", "ron"))
    time = table["time"]
    supply = table["supply"]
    ready = high(table["ready"], supply)
    oe = high(table["oe"], supply)
    ok = True

    t_en = waves.crossing(time, table["en"], supply[0] / 2, rising=True)
    if t_en is None:
        raise waves.WaveError("EN never rises")

    # the sag is where the supply leaves its first value and where it comes back
    nominal = supply[0]
    low = np.min(supply)
    if nominal - low < 10e-3:
        raise waves.WaveError("the supply never sags")
    middle = (nominal + low) / 2
    t_sag = waves.crossing(time, supply, middle, rising=False)
    t_back = waves.crossing(time, supply, middle, rising=True, after=t_sag)
    if t_back is None:
        raise waves.WaveError("the supply never comes back")
    waves.figure("sag_v", nominal - low)

    if not ready.any():
        raise waves.WaveError("READY never rises")
    waves.figure("ron_ready_max_ohm", float(np.max(table["ron"][ready])))
    waves.figure("ron_before_sag_ohm", float(np.interp(t_sag, time, table["ron"])))

    first_ready = time[np.argmax(ready)]
    if first_ready > t_sag:
        raise waves.WaveError("READY rises only after the sag starts")
    after_ready = time >= first_ready
    waves.figure("oe_low_ns", float(np.sum(np.diff(time)[~oe[:-1] & after_ready[:-1]])) * 1e9)

    falls = np.nonzero(ready[:-1] & ~ready[1:] & (time[1:] >= t_sag))[0]
    if len(falls) == 0:
        print(f"{SCRIPT}: READY stays high through the sag", file=sys.stderr)
        ok = False
    else:
        t_drop = time[falls[0] + 1]
        waves.figure("ready_drop_ns", (t_drop - t_sag) * 1e9)
        rises = np.nonzero(~ready[:-1] & ready[1:] & (time[1:] > t_drop))[0]
        if len(rises) == 0:
            print(f"{SCRIPT}: READY never rises again after the sag", file=sys.stderr)
            ok = False
        else:
            t_return = time[rises[0] + 1]
            waves.figure("ready_return_ns", (t_return - t_back) * 1e9)
            _, _, t_settle = settling(time, table["out"])
            if t_settle is None:
                ok = False
            else:
                waves.figure("ready_margin_ns", (t_return - t_settle) * 1e9)

    if not ok:
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except waves.WaveError as error:
        waves.fail(SCRIPT, str(error))
