# Crossings of process, temperature and supply

The three locked corners pair slow transistors and wcs passives with -40 C and 2.7 V, and fast transistors and bcs passives with 125 C and 3.6 V. The crossing run reaches the other pairings: it runs the noise, PSRR, loop and error benches once at every crossing of six process corners with both ends of temperature and both ends of supply, without mismatch. It is a make target, not part of CI.

## What runs

| Corner | Transistors | Resistors, capacitors | DVDD (V) | Defined in |
|---|---|---|---|---|
| slow | ss | wcs | 1.08 | signoff/touna.limits.toml |
| ss_bcs | ss | bcs | 1.08 | benches/crossings/touna_crossings.toml |
| fast | ff | bcs | 1.32 | signoff/touna.limits.toml |
| ff_wcs | ff | wcs | 1.32 | benches/crossings/touna_crossings.toml |
| sf | sf | typical | 1.2 | benches/crossings/touna_crossings.toml |
| fs | fs | typical | 1.2 | benches/crossings/touna_crossings.toml |

- Each corner runs at -40 C and 125 C, with VIN at 2.7 V and 3.6 V: 24 crossings.
- The noise and PSRR benches run at 10 mA, as their rows do.
- The error bench sweeps VIN from 2.7 V to 3.6 V and the load from 100 uA to 10 mA on its own, from an operating point at 100 uA and the crossing's VIN. Its rows in signoff/touna.toml hold 30 mismatch samples, which this run leaves out, so the crossing configuration holds the nominal figures to the same limits under rows named crossing_*.
- The loop bench runs at 100 uA and 10 mA, each with 10 mOhm and 100 mOhm of ESR; 1 mA is left out.
- The amplifier is simulated from its drawn layout, extracted; the other leaves are schematics.

`make crossings` draws the amplifier and runs:

```
signoff sim benches/crossings/touna_crossings.toml noise psrr dcerr --corner slow,fast,ss_bcs,ff_wcs,sf,fs --at temp=-40,125 --at vdd=2.7,3.6 --samples 0 -j $(JOBS) --out build/crossings/noise_psrr_dcerr
signoff sim benches/crossings/touna_crossings.toml loop --corner slow,fast,ss_bcs,ff_wcs,sf,fs --at temp=-40,125 --at vdd=2.7,3.6 --samples 0 --at iload=1e-4,1e-2 --at esr=0.01,0.1 -j $(JOBS) --out build/crossings/loop
```

JOBS defaults to the machine's core count. Each command leaves spec/table.md, spec/values.csv and its run folders under its build/crossings/ folder. The target fails when either command fails.

## Results

The figures below come from one run of `make crossings` on commit b9689b8, with the level shifters' driven outputs: 168 runs, 777 s of user CPU time and 15 s of system time, 1 min 49 s at JOBS=8, the layout's redraw included. Two runs on commit 2df6584, whose soft-start had four more devices, gave the same tables.

- Every row was met at every crossing, and no run gave no value, so the run adds no row and no pending entry.
- No run started a transient operating point or source stepping: dynamic gmin stepping solved all 432 operating points. On commit 79bf82d, before the shifters drove their outputs, four of the loop bench's at fs, -40 C, 2.7 V and 10 mA needed source stepping, and the run took 2262 s of CPU.
- The tightest figures are the amplifier's output window. EAO comes within 23 mV of VIN - 0.9 V at ff_wcs, 125 C (over the error bench's sweep, and in the loop bench at 3.6 V and 100 uA), and within 39 mV of 0.8 V at ss_bcs, -40 C (over the error bench's sweep, and in the loop bench at 2.7 V and 10 mA). Both pair the passives against the transistors, which the locked corners do not.
- The least gain margin is 15.65 dB (sf, -40 C, 3.6 V, 10 mA, 100 mOhm), the least phase margin 69.55 deg (fast, 125 C, 2.7 V, 100 uA, 10 mOhm), the most noise 22.39 uVrms (slow, 125 C, 2.7 V), the least PSRR 59.91 dB (fs, -40 C, 3.6 V), and the error spans -0.125% to +0.048%.

Noise, PSRR and error benches. The error bench sweeps VIN itself, so only its operating point moves with the crossing's VIN.

| Corner | Temp (C) | VIN (V) | Noise (uVrms) | Spot 10 kHz (nV/rtHz) | Share sum | VOUT, noise (V) | PSRR 1 kHz (dB) | VOUT, PSRR (V) | Error high (%) | Error low (%) | VOUT, error (V) | EAO low margin (V) | EAO high margin (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| slow | -40 | 2.7 | 16.91 | 51.7 | 1.000 | 1.1994 | 62.03 | 1.1994 | -0.047 | -0.114 | 1.1994 | 0.066 | 0.619 |
| slow | -40 | 3.6 | 16.89 | 51.5 | 1.000 | 1.1986 | 60.01 | 1.1986 | -0.047 | -0.114 | 1.1986 | 0.066 | 0.619 |
| slow | 125 | 2.7 | 22.39 | 68.7 | 1.000 | 1.2002 | 62.54 | 1.2002 | 0.018 | -0.042 | 1.2002 | 0.284 | 0.287 |
| slow | 125 | 3.6 | 22.34 | 68.3 | 1.000 | 1.1995 | 61.34 | 1.1995 | 0.018 | -0.042 | 1.1995 | 0.284 | 0.287 |
| ss_bcs | -40 | 2.7 | 16.83 | 50.4 | 1.000 | 1.1996 | 62.38 | 1.1996 | -0.032 | -0.096 | 1.1996 | 0.039 | 0.648 |
| ss_bcs | -40 | 3.6 | 16.84 | 50.3 | 1.000 | 1.1988 | 60.34 | 1.1988 | -0.032 | -0.096 | 1.1988 | 0.039 | 0.648 |
| ss_bcs | 125 | 2.7 | 22.35 | 66.9 | 1.000 | 1.2006 | 62.34 | 1.2006 | 0.048 | -0.009 | 1.2006 | 0.239 | 0.334 |
| ss_bcs | 125 | 3.6 | 22.35 | 66.7 | 1.000 | 1.1999 | 61.91 | 1.1999 | 0.048 | -0.009 | 1.1999 | 0.239 | 0.334 |
| fast | -40 | 2.7 | 16.08 | 48.5 | 1.000 | 1.1995 | 62.35 | 1.1995 | -0.040 | -0.104 | 1.1995 | 0.318 | 0.382 |
| fast | -40 | 3.6 | 16.09 | 48.4 | 1.000 | 1.1987 | 60.44 | 1.1987 | -0.040 | -0.104 | 1.1988 | 0.318 | 0.382 |
| fast | 125 | 2.7 | 21.33 | 64.3 | 1.000 | 1.2004 | 62.67 | 1.2004 | 0.034 | -0.023 | 1.2004 | 0.520 | 0.064 |
| fast | 125 | 3.6 | 21.32 | 64.1 | 1.000 | 1.1997 | 61.84 | 1.1997 | 0.034 | -0.023 | 1.1997 | 0.520 | 0.064 |
| ff_wcs | -40 | 2.7 | 16.19 | 49.9 | 1.000 | 1.1993 | 62.04 | 1.1993 | -0.054 | -0.121 | 1.1993 | 0.343 | 0.355 |
| ff_wcs | -40 | 3.6 | 16.17 | 49.7 | 1.000 | 1.1986 | 60.16 | 1.1986 | -0.054 | -0.121 | 1.1986 | 0.343 | 0.355 |
| ff_wcs | 125 | 2.7 | 21.42 | 66.2 | 1.000 | 1.2001 | 62.63 | 1.2001 | 0.006 | -0.054 | 1.2001 | 0.561 | 0.023 |
| ff_wcs | 125 | 3.6 | 21.37 | 65.9 | 1.000 | 1.1993 | 61.38 | 1.1993 | 0.006 | -0.054 | 1.1994 | 0.561 | 0.023 |
| sf | -40 | 2.7 | 16.31 | 49.6 | 1.000 | 1.1996 | 62.46 | 1.1996 | -0.030 | -0.094 | 1.1996 | 0.261 | 0.435 |
| sf | -40 | 3.6 | 16.31 | 49.4 | 1.000 | 1.1989 | 60.52 | 1.1989 | -0.030 | -0.094 | 1.1989 | 0.261 | 0.435 |
| sf | 125 | 2.7 | 21.62 | 65.8 | 1.000 | 1.2005 | 62.38 | 1.2005 | 0.042 | -0.015 | 1.2005 | 0.469 | 0.112 |
| sf | 125 | 3.6 | 21.59 | 65.5 | 1.000 | 1.1998 | 61.97 | 1.1998 | 0.042 | -0.015 | 1.1998 | 0.469 | 0.112 |
| fs | -40 | 2.7 | 16.69 | 50.6 | 1.000 | 1.1993 | 61.88 | 1.1993 | -0.056 | -0.125 | 1.1993 | 0.125 | 0.564 |
| fs | -40 | 3.6 | 16.69 | 50.4 | 1.000 | 1.1985 | 59.91 | 1.1985 | -0.056 | -0.125 | 1.1985 | 0.125 | 0.564 |
| fs | 125 | 2.7 | 22.12 | 67.2 | 1.000 | 1.2001 | 62.57 | 1.2001 | 0.009 | -0.052 | 1.2001 | 0.337 | 0.239 |
| fs | 125 | 3.6 | 22.09 | 66.9 | 1.000 | 1.1994 | 61.18 | 1.1994 | 0.009 | -0.052 | 1.1994 | 0.337 | 0.239 |

Loop bench, with the output and EAO's margins as the least over its four runs:

| Corner | Temp (C) | VIN (V) | PM 100 uA, 10 mOhm (deg) | PM 100 uA, 100 mOhm (deg) | PM 10 mA, 10 mOhm (deg) | PM 10 mA, 100 mOhm (deg) | GM 100 uA, 10 mOhm (dB) | GM 100 uA, 100 mOhm (dB) | GM 10 mA, 10 mOhm (dB) | GM 10 mA, 100 mOhm (dB) | VOUT (V) | EAO low margin (V) | EAO high margin (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| slow | -40 | 2.7 | 82.8 | 83.5 | 82.8 | 104.3 | 44.1 | 41.4 | 18.0 | 16.5 | 1.1994 | 0.066 | 0.624 |
| slow | -40 | 3.6 | 83.4 | 84.2 | 82.2 | 104.7 | 44.0 | 41.1 | 17.9 | 16.2 | 1.1986 | 0.971 | 0.619 |
| slow | 125 | 2.7 | 75.9 | 76.4 | 88.7 | 106.3 | 48.4 | 45.5 | 20.1 | 18.4 | 1.2002 | 0.284 | 0.292 |
| slow | 125 | 3.6 | 76.6 | 77.1 | 88.0 | 106.5 | 48.3 | 45.2 | 19.9 | 18.1 | 1.1995 | 1.189 | 0.287 |
| ss_bcs | -40 | 2.7 | 78.1 | 78.9 | 89.8 | 111.6 | 45.3 | 40.8 | 19.7 | 16.5 | 1.1996 | 0.039 | 0.653 |
| ss_bcs | -40 | 3.6 | 78.7 | 79.6 | 89.2 | 112.0 | 45.3 | 40.6 | 19.6 | 16.2 | 1.1988 | 0.944 | 0.648 |
| ss_bcs | 125 | 2.7 | 70.5 | 71.1 | 95.0 | 112.8 | 49.5 | 44.8 | 21.7 | 18.2 | 1.2006 | 0.239 | 0.339 |
| ss_bcs | 125 | 3.6 | 71.2 | 71.7 | 94.4 | 113.1 | 49.5 | 44.5 | 21.6 | 17.9 | 1.1999 | 1.144 | 0.334 |
| fast | -40 | 2.7 | 78.6 | 79.4 | 87.9 | 110.8 | 44.9 | 40.5 | 19.0 | 16.0 | 1.1995 | 0.318 | 0.386 |
| fast | -40 | 3.6 | 79.2 | 80.1 | 87.4 | 111.2 | 44.9 | 40.2 | 18.9 | 15.7 | 1.1987 to 1.1988 | 1.223 | 0.382 |
| fast | 125 | 2.7 | 69.6 | 70.1 | 93.7 | 112.3 | 49.1 | 44.5 | 21.1 | 17.8 | 1.2004 | 0.520 | 0.069 |
| fast | 125 | 3.6 | 70.0 | 70.5 | 93.2 | 112.6 | 49.1 | 44.3 | 21.0 | 17.5 | 1.1997 | 1.425 | 0.064 |
| ff_wcs | -40 | 2.7 | 83.2 | 83.9 | 80.8 | 103.3 | 43.6 | 41.0 | 17.3 | 16.0 | 1.1993 | 0.343 | 0.359 |
| ff_wcs | -40 | 3.6 | 83.8 | 84.6 | 80.2 | 103.7 | 43.6 | 40.7 | 17.2 | 15.7 | 1.1986 | 1.249 | 0.355 |
| ff_wcs | 125 | 2.7 | 75.5 | 76.0 | 87.2 | 105.6 | 48.1 | 45.2 | 19.5 | 18.1 | 1.2001 | 0.561 | 0.028 |
| ff_wcs | 125 | 3.6 | 76.1 | 76.6 | 86.6 | 105.8 | 48.1 | 44.9 | 19.4 | 17.7 | 1.1993 to 1.1994 | 1.466 | 0.023 |
| sf | -40 | 2.7 | 81.2 | 82.0 | 84.3 | 107.2 | 44.3 | 40.7 | 18.2 | 16.0 | 1.1996 | 0.261 | 0.440 |
| sf | -40 | 3.6 | 81.8 | 82.6 | 83.8 | 107.6 | 44.2 | 40.4 | 18.1 | 15.7 | 1.1989 | 1.166 | 0.435 |
| sf | 125 | 2.7 | 73.4 | 73.9 | 90.3 | 109.0 | 48.6 | 44.8 | 20.3 | 17.8 | 1.2005 | 0.469 | 0.117 |
| sf | 125 | 3.6 | 74.0 | 74.5 | 89.7 | 109.3 | 48.5 | 44.5 | 20.2 | 17.5 | 1.1998 | 1.375 | 0.112 |
| fs | -40 | 2.7 | 80.5 | 81.3 | 85.8 | 107.5 | 44.6 | 41.2 | 18.6 | 16.5 | 1.1993 | 0.125 | 0.569 |
| fs | -40 | 3.6 | 81.2 | 82.0 | 85.2 | 107.9 | 44.6 | 40.9 | 18.6 | 16.2 | 1.1985 | 1.030 | 0.564 |
| fs | 125 | 2.7 | 73.1 | 73.6 | 91.6 | 109.3 | 49.0 | 45.3 | 20.7 | 18.4 | 1.2001 | 0.337 | 0.244 |
| fs | 125 | 3.6 | 73.7 | 74.2 | 91.0 | 109.4 | 48.9 | 45.0 | 20.6 | 18.1 | 1.1994 | 1.242 | 0.239 |
