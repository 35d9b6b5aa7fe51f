# Intrim

Intrim is a bipolar-input precision operational amplifier hard macro on IHP SG13G2, for the gain stage of a data-acquisition front end. It runs from one supply of 3.0 to 3.6 V over -40 to 85 C with the input common mode at VDD/2. The offset of the npn13G2 input pair is trimmed once, at 27 C, by the ratio of its collector loads. Because every term of the pair's offset is a ratio of like devices, the offset is proportional to absolute temperature, and a load ratio that cancels it at 27 C cancels its drift as well.

```
    VDD ─┬──────────────┬───────────────────┬──────────────┬────────────┐
         │              │                   │              │            │
    ┌────┴─────┐  ┌─────┴───────────────┐  ┌┴───────────┐ ┌┴──────────┐ │
    │ ptat_ref │  │ input_stage         │  │ second_    │ │ output_   │ │
    │ dVBE     │  │ 16 + 16 npn pair,   │  │ stage      │ │ stage     │ │
    │ cell,    ├──┤ hv cascodes, VBE    ├──┤ hv NMOS    ├─┤ CS PMOS,  ├─┴─ OUT
    │ start-up │  │ bootstrap, rppd     │  │ pair, rppd │ │ sink, Cc, │
    │          │  │ loads and strings   │  │ mirror     │ │ Rz        │
    └──────────┘  └──────┬──────────────┘  └────────────┘ └───────────┘
                         │ taps tn0..31, tp0..31, drains dn, dp
                  ┌──────┴──────────┐
    TS, TM[4:0] ──┤ trim_switches   │
                  │ one-hot decoder │
                  │ 2 x 32 PMOS     │
                  └─────────────────┘
```

Each collector load is a 20 kOhm top resistor followed by a string of 31 rppd segments, 20 um wide, whose values grow geometrically so that every code step moves the offset by the same amount. The collector current enters its string at one tap through one PMOS switch, and the second stage senses the far end of the string, so the switch resistance never enters the trimmed ratio. The code is sign-magnitude, c = (1 - 2 TS) TM, from -31 to +31. A positive code loads side N (the half whose base is INN) and lowers the offset, taken as V(OUT) - V(INP) in a follower.

## Results

All figures are from the schematic with estimated wire loads, from `signoff sim signoff/intrim.toml BENCH --corner CORNER`. The trim, offset and CMRR figures at typ are over 40 mismatch samples, and the trim figures at slow_cold and fast_hot are from the nominal part (`--samples 0`). Figures for the layout and the model do not exist yet. The rows that are not met, and the corners that have not run, are listed in `signoff/pending`.

| Figure | Limit | typ | slow_cold | fast_hot | Bench |
|---|---|---|---|---|---|
| Offset after trim, 40 samples | -100 to 100 uV | -65.8 to 54.4 uV | | | trim |
| Drift after trim, 40 samples | at most 3 uV/C (1 stretch) | 0.018 to 0.464 uV/C | | | trim |
| Offset before trim, 40 samples | | -1812 to 1399 uV | | | trim |
| Trim span, smaller direction | at least 3.5 mV | 3.566 mV | 3.557 mV | 3.578 mV | trim |
| Largest trim step | at most 120 uV | 115.2 uV | 115.0 uV | 115.6 uV | trim |
| Open-loop DC gain, least of codes 0 and +31 and both load returns | at least 80 dB | 103.5 dB | 101.9 dB | 103.8 dB | loop |
| Phase margin, least of the same four settings | at least 55 deg | 71.6 deg | 74.9 deg | 67.1 deg | loop |
| Unity-gain frequency | | 2.32 to 2.52 MHz | 1.85 to 2.03 MHz | 2.85 to 3.09 MHz | loop |
| Start-up from a 10 us ramp | at most 100 us | 10.3 us | 12.2 us | 10.0 us | startup |
| DC CMRR | at least 85 dB | 100.2 dB (worst of 40) | | | cmrr |
| Input noise at 1 kHz | at most 10 nV/rtHz | 7.35 nV/rtHz | 6.83 nV/rtHz | 7.70 nV/rtHz | noise |
| Supply current | at most 1 mA | 345 uA | | | supply |
| Input bias current (stretch, -40 C) | at most 100 nA | 15.9 nA | 24.9 nA | 9.8 nA | bias |
| Gain-of-10 static error | at most 500 uV | 87.5 uV | 77.5 uV | 83.7 uV | function |
| Settling to 0.1 % after 150 mV | at most 10 us (typ) | 6.76 us | 9.71 us | 4.95 us | function |
| Largest VCE of any npn13G2 | at most 1.2 V | 0.792 V | 0.854 V | 0.734 V | function |

The corners are typ (tt, 3.3 V, 27 C), slow_cold (ss, wcs passives, 3.0 V, -40 C) and fast_hot (ff, bcs passives, 3.6 V, 85 C). The bias row is taken at -40 C with each corner's models and supply. Two crossed corners, ss transistors with bcs passives at -40 C and 3.0 V and ff transistors with wcs passives at 85 C and 3.0 V, are run by hand with `tools/spicerun` from `benches/corners/`, and their results are in `doc/design_review.rst` under C4.

## Waveforms

Both plots are from the schematic at typ, drawn by `make plots`, which runs the sign-off decks through `tools/spicerun` and `tools/plot_waves.tcl`.

![Start-up of the follower at typ](doc/plots/startup_typ.png)

In the start-up bench the output runs up to 0.2 V above the input near the end of the supply ramp and stays within 5 mV of the input from 10.3 us on.

![Gain-of-10 stage at typ](doc/plots/function_typ.png)

In the function bench the trim pins step to code -21 from 20 to 25 us and back, and the output settles without ringing after every input step. The VCE of both input-pair halves stays below 0.8 V after the ramp.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd | supply | 3.0 to 3.6 V |
| vss | supply | ground |
| inp | input | non-inverting input, common mode at VDD/2 |
| inn | input | inverting input |
| out | output | class-A output, 10 kOhm and 10 pF |
| ts | input | trim sign, VDD logic, weak pull-down |
| tm4 to tm0 | input | trim magnitude, VDD logic, weak pull-down |

An open trim pin reads 0, so an untrimmed part runs at code 0. A code change is a trim-time event, after which the amplifier recovers within 20 us.

## Building and testing

`make` checks that the generated netlists match their generator and runs the function bench at typ. `make test` runs the tcltest suites of the trim procedure and then `signoff run signoff/intrim.toml`. `.ci/run` installs what CI needs and runs `make test` with an empty home folder. On 8 cores a whole run took 23 and 26 minutes in two runs, most of it in the 43 runs of the trim bench.

The project needs `signoff`, the sign-off command installed on this machine, together with ngspice, tclsh with tcllib, and the IHP SG13G2 PDK under `$PDK_ROOT`. Only a run of `signoff` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in `signoff/pending`.

| Path | Contents |
|---|---|
| `spice/` | the five leaf cells and the top cell `intrim.sp` |
| `tools/gen_trim.tcl` | generator of the strings, switches and decoder, whose output is committed in `spice/` |
| `benches/` | sign-off benches; `benches/blocks/` holds block benches, and `tools/spicerun` runs either kind by hand at one corner |
| `tools/plot_waves.tcl` | draws the waveform plots of `doc/plots/` |
| `tcl/trim/` | the production trim procedure |
| `tests/` | tcltest suites, with their synthetic logs in `tests/cases/` |
| `doc/` | design review and design notes |
