# LO common mode: conversion gain and IF common mode against the LO common mode (schematic)

Command: `make lo-cm-sweep` (mk/sweeps.mk): at ss_cold and ff_hot, `signoff sim
signoff/ilorcn.toml conv --at locm=0.2,...,0.45` (conversion gain at 5 MHz IF and the IF common
mode with the LO running, +-0.3 V a side) and `signoff sim signoff/ilorcn.toml offset --samples 0
--at locm=...` (IF common mode with the LO at its DC level, both gates at the common mode, the
wake-up state and the hardest for the tail). Table in build/sweeps/lo_cm_sweep.txt. Schematic
simulation of an earlier revision, before the drawn cells were extracted. The next full run of
the target writes this record again from its own table.

| LO CM (V) | gain ss_cold (dB) | IF CM, LO running, ss_cold (mV) | IF CM, LO at DC level, ss_cold (mV) | gain ff_hot (dB) | IF CM, LO running, ff_hot (mV) | IF CM, LO at DC level, ff_hot (mV) |
|---|---|---|---|---|---|---|
| 0.20 | 14.39 | 261.6 | 255.8 | 13.30 | 290.6 | 289.0 |
| 0.25 | 14.42 | 259.5 | 252.6 | 13.39 | 289.4 | 287.6 |
| 0.30 | 14.45 | 257.1 | 248.5 | 13.46 | 288.1 | 286.0 |
| 0.35 | 14.47 | 254.3 | 242.7 | 13.50 | 286.2 | 284.1 |
| 0.40 | 14.47 | 250.1 | 233.2 | 13.54 | 284.4 | 281.8 |
| 0.45 | 14.46 | 245.2 | 216.3 | 13.58 | 282.8 | 278.9 |

Reading:
- The gain moves by 0.1 dB at ss_cold and 0.3 dB at ff_hot over 0.20 to 0.45 V; the common
  mode with the LO running follows the bias (245 to 262 mV at ss_cold, 283 to 291 mV at ff_hot).
- With the LO at its DC level at ss_cold the tail runs out of headroom as the common mode rises:
  the IF common mode falls 4.1 mV from 0.25 to 0.30 V, 9.5 mV from 0.35 to 0.40 V and 16.9 mV
  from 0.40 to 0.45 V (216 mV, under the project's 224 mV bound). The 192u/0.3u switches need
  more source voltage than the first cut's, so the starving begins earlier than it did there.
- Stated range of the LO common mode: 0.20 to 0.35 V (nominal 0.30 V), each side swinging
  +-0.3 V. Over it the IF common mode stays within -14% / +4% of its 280 mV design value at both
  extreme corners, and the ss crossing with fast passives (doc/crossings.md, 3 mV under ss_cold
  at 0.30 V) keeps a margin too; 0.40 V still holds at 233 mV but with the drop steepening.
  Every gain is above 13.2 dB.
