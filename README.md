# odedrive

odedrive is a closed-loop class-D earpiece driver IP for a hearable SoC on
SKY130. It drives 20 mW into a 32 ohm receiver from the 1.8 V rail through an
off-chip LC filter, and a production self-test reads the PWM duty of each
bridge half back as a serial code. The loop is an attenuated-feedback
integrating PWM loop with BD modulation: a fully differential integrator
compares the input with the bridge outputs through resistors three times the
input resistors, so the gain is 3.0 V/V. The triangle carrier's amplitude
tracks the supply (Vpp = VDD/6, set by a V-to-I on a quarter of the supply),
which removes the loop's open-loop supply sensitivity and holds its
unity-gain frequency at 6/(2 pi Rf Cint) over process, supply and
temperature.

## 1. Block diagram

The diagram shows the blocks and their nets. Every analog block is an xschem
leaf cell under `cells/`; `spice/odedrive.spice` wires them.

```
 INP ──Rin──┬── VGP ─┐        ┌─ VOP ──► comparator A ─► driver A ─► bridge A ─► OUTP ─ L ─┬─┐
 OUTN ──Rf──┘        │  ota   │                                                           │ 32 ohm
 INN ──Rin──┬── VGN ─┘        └─ VON ──► comparator B ─► driver B ─► bridge B ─► OUTN ─ L ─┴─┘
 OUTP ──Rf──┘      Cint from VGP to VON and from VGN to VOP
 CLK 450 kHz ─► carrier: TRI on the (-) inputs of both comparators, Vpp = VDD/6
 OUTP, OUTN ─► cm_servo ─► CTR, the return of the carrier's centring resistor
 bias (beta multiplier) ─► ota, comparators, carrier, cm_servo; VCM = VDD/2
 decap ─► VDD and PVDD
 OUTP, OUTN ─► sampler ─► SAMP_A, SAMP_B ─► duty_counter (TCLK = 2049/16 fsw) ─► sdo
```

## 2. Results

The table gives each row of the specification's limits as measured on the
schematic by `signoff run signoff/odedrive.toml` in CI at the four corners of
the limits file (tt 1.8 V 27 C; ss_cold 1.62 V -20 C; ss_hot 1.62 V 85 C;
ff_hot 1.98 V 85 C). The typical column and the worst corner come from that
run's table (build/signoff/odedrive/spec/table.md). No block is drawn yet, so no figure comes from an extracted
layout, and the model is not built.

| row | limit | tt | worst corner | bench |
|---|---|---|---|---|
| gain | 2.88 to 2.94 V/V | 2.908 V/V | tt only | transfer |
| full_scale | 1.426 V or more | 1.454 V | 1.453 V, ss_hot | full_scale |
| pwm_loop_stability | 0.5% or less | 0.12% | 100%, ss_cold and ss_hot (missed) | full_scale |
| efficiency | 85% or more | 92.4% | 89.2%, ff_hot | efficiency |
| quiescent | 2.0 mW or less | 0.47 mW | tt only | quiescent |
| supply_ripple_10k | 20 dB or more | 40.8 dB | 23.3 dB, ff_hot | ripple_10k |
| supply_dc | 1.1 mV or less | 0.23 mV | 0.23 mV, tt | supply_dc |
| offset | +-20 mV, mean +-3 sigma | +-6.6 mV (20 seeds) | tt only | offset |
| duty_code_a | 0.2% or less | 0.028% | 0.040%, ss_cold; not measured at ss_hot and ff_hot | duty_code |
| duty_code_b | 0.2% or less | 0.010% | 0.025%, ss_cold; not measured at ss_hot and ff_hot | duty_code |
| ota_stability | 60 deg or more | 91.5 deg | 78.5 deg, ff_hot | ota_loop |
| cmfb_stability | 45 deg or more | 73.1 deg | 64.8 deg, ff_hot | ota_loop |
| carrier_stability | 60 deg or more | 83.2 deg | 82.8 deg, ff_hot | carrier_loop |
| carrier_servo_stability | 60 deg or more | 72.0 deg | 68.3 deg, ss_hot | carrier_loop |
| bias_startup | 10 us or less | 0 us | 0 us | startup |
| driver_startup | 200 us or less | 49.7 us | 123 us, ss_cold | startup |
| output_noise (stretch) | 60 uVrms or less | 40.7 uVrms | 46.1 uVrms, ss_hot | noise |
| thd_n, model_match, supply_ripple_217 | | model not built | | model |
| selftest and flow rows | | not built | | selftest, flow |

The output noise is an estimate from .noise of the linearized loop, because
ngspice has no periodic noise analysis. The rows that are not met, and every
part not built yet, are listed with their reasons in `signoff/pending`, which
CI prints. At the slow corners the triangle is only 0.137 VDD, so at full
scale half A stays high; at ss_hot and ff_hot the duty-code bench finds the
nodes' duty still moving by 1.0 to 1.6 ns over the window and reads no code.

A start-up run at tt (`startup`, 40 s of analysis for both of its runs)
settles the load voltage 49.7 us after the supply passes 90%. At zero input
the worst dip of VDD below its mean at the pins is 0.72 mV (`quiescent` at tt,
`vdd_droop_mv`, in the same CI run).

## 3. Getting started

The EDA tools (xschem, ngspice 45 with `vlnggen`, Verilator and the sky130A
PDK in `$PDK_ROOT`) come with the machine image. Two commands do all set-up on
a fresh machine. The first runs the whole driver at the typical corner, with
the duty counter co-simulated through d_cosim and Verilator:

```
python3 -m pip install -r requirements.txt && make sim CORNER=tt TEMP=27 VDD=1.8
```

The second builds everything from source and passes the tests; it is the
command that `.ci/run` calls:

```
python3 -m pip install -r requirements.txt && make test
```

`make ota` runs the OTA's AC, stability, start-up, common-mode and
offset-mismatch benches (`ota_offset` gives its sigma with `signoff sim
signoff/odedrive.toml ota_offset --corner tt --samples 20`).

## 4. Sign-off

The project is signed off by the `signoff` command, which is required and is
installed on the machine image: `signoff run signoff/odedrive.toml` runs every
bench at the four corners of the limits file, with 20 mismatch seeds for the
offset row, and reruns the planted fault. Only a last line of SIGNOFF PASS
means signed off. SIGNOFF OPEN means that everything that failed is in
`signoff/pending`.

`.ci/run` installs what it needs, builds the netlists and the co-simulation
library from source, runs `make test` and then `signoff run` on every
configuration in `signoff/`. A whole CI run took 1818 s (30 minutes) on 8
cores, at the 30-minute aim. The duty-code runs set that time: each
takes 12 to 21 minutes, because the run must settle for 150 periods before
its counting window and ngspice runs about five times slower per period with
the co-simulated counter's bridges in the circuit. The other benches take 30
to 110 s a run (`rusage` at the end of each run's log).

## 5. Tree

| folder | contents |
|---|---|
| `cells/<cell>/` | xschem leaf cells and symbols |
| `spice/` | top level, bench models, written start state |
| `benches/` | one ngspice deck a bench |
| `rtl/` | duty counter and its co-simulation wrapper |
| `odedrive/` | measurement code |
| `tests/` | pytest; `faults/` holds the planted faults |
| `signoff/` | configuration, locked limits copy, pending list |
| `doc/` | design review table and failure notes |
