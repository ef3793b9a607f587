from pathlib import Path

HOLD_V = 0.6
STEP_V = 0.05
POINTS = 25

# Band centres at the hold voltage, near the tt plan run (2556 MHz at code 0,
# 2335 MHz at code 7). The steps shrink with frequency, as f cubed sets them.
CENTRE_MHZ = (2552.0, 2520.0, 2488.5, 2457.5, 2427.0, 2397.0, 2367.5, 2338.5)
KVCO_MHZ_V = 90.0
KVCO_SLOPE = 0.25  # KVCO falls by a quarter of itself per volt of tuning


def frequency(code, vtune):
    scale = KVCO_MHZ_V * (CENTRE_MHZ[code] / CENTRE_MHZ[3]) ** 3
    rise = (1 + KVCO_SLOPE * HOLD_V) * (vtune - HOLD_V) - KVCO_SLOPE / 2 * (vtune ** 2 - HOLD_V ** 2)
    return CENTRE_MHZ[code] - scale * rise


def main():
    lines = ["# Stand-in for the VCO model's table at tt, written by vco_standin_table.py",
             "# code vtune_v f_mhz"]
    for code in range(len(CENTRE_MHZ)):
        for index in range(POINTS):
            vtune = index * STEP_V
            lines.append(f"{code} {vtune:.2f} {frequency(code, vtune):.3f}")
    Path(__file__).with_name("vco_table_tt.txt").write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
