"""THD at 0.4 Vpp with IBIAS at each end of its range, and the worse of the two."""

import records
from thd import thd_dbc

SCRIPT = "thd_ibias.py"
CURRENTS = ("40u", "60u")


def main():
    worst = None
    for current in CURRENTS:
        table = records.read_table(records.run_file(f"thd_{current}.txt"), ("time", "out"))
        value = thd_dbc(table["time"], table["out"])
        records.figure(f"thd_{current}_dbc", value)
        worst = value if worst is None else max(worst, value)
    records.figure("thd_dbc", worst)


if __name__ == "__main__":
    try:
        main()
    except records.WaveError as error:
        records.fail(SCRIPT, str(error))
