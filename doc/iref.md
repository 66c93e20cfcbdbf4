# Capacitance on the IREF pin

The IREF pin is the drain of the bias mirror's reference cascode, and its voltage follows VDDA. A capacitance from the pin to VSS draws C dV/dt of any VDDA ripple out of the 10 uA reference, about 0.47 uA a picofarad at 50 mV and 1.5 MHz, and every unit copies that current into the DAC node. Here the psrr bench (benches/psrr.sp: code 4, DWA running, 50 mV at 1.5 MHz on VDDA, the worse of the 1.5 MHz tone and its 0.5 MHz alias at VSET) runs with the capacitance of each row of the sweep at the five corners of signoff/ranked_vset.limits.toml, and with 3 pF at tt alone. The sign-off's psrr row runs with nothing on the pin.

This file is written by scripts/iref_table.py, which `make iref` runs (signoff sim of sweeps/iref.toml with --at c_iref_pf on commit 1a9fd27, runs in build/iref/corners and build/iref/tt). As in the sign-off, unit_array is simulated from its extracted layout (capacitance only), and every other block from its schematic with estimated wire loads. These runs are outside CI, whose full-chain decks would otherwise simulate more than their budget of 450 us.

## Result

- psrr (0 pF on the pin): the least rejection is 35.03 dB at ff_hot, which meets the row (at least 30 dB).
- psrr_iref_1pf (1 pF on the pin): the least rejection is 36.55 dB at ff_hot, which meets the row (at least 30 dB).

Each cell gives psrr_db, then the 1.5 MHz and 0.5 MHz amplitudes at VSET in uV.

| corner | psrr, 0 pF | psrr_iref_1pf, 1 pF |
|---|---|---|
| tt | 37.25 (380, 686) | 46.78 (84, 229) |
| ss_cold | 40.40 (253, 477) | 61.33 (12, 43) |
| ss_hot | 39.40 (254, 536) | 44.40 (146, 301) |
| ff_cold | 35.20 (518, 868) | 45.91 (62, 253) |
| ff_hot | 35.03 (471, 886) | 36.55 (359, 744) |

## 3 pF at tt

psrr_db is 28.29 (940, 1926), which misses the psrr row (at least 30 dB).

## Failed runs

None.
