from pathlib import Path

HERE = Path(__file__).resolve().parent

GOOD = """\
# tobera_model record: bit v1 v2 v1_peak v2_peak
parameter c1_f 7.7e-12
parameter code 18
1 1.000000000e-01 2.000000000e-01 3.000000000e-01 4.000000000e-01
0 -1.000000000e-01 -2.000000000e-01 5.000000000e-01 2.000000000e-01
0 5.000000000e-02 -1.000000000e-01 1.000000000e-01 6.000000000e-01
end 3
"""

CASES = {
    "model_record.txt": GOOD,
    "model_record_cut.txt": GOOD.replace("end 3\n", ""),
    "model_record_short.txt": GOOD.replace("end 3", "end 4"),
    "model_record_garbled.txt": GOOD.replace("0 -1.000000000e-01", "0 -1.0000x0000e-01"),
    "model_record_nan.txt": GOOD.replace("1 1.000000000e-01 2.000000000e-01", "1 1.000000000e-01 nan"),
}


def main():
    for name, text in CASES.items():
        (HERE / name).write_text(text)


if __name__ == "__main__":
    main()
