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
 OUTP, OUTN ─► cm_servo ─► CTR, the return of the carrier's centring resistor,
 VOP, VON ──►            which rides on the OTA outputs' common mode
 bias (beta multiplier) ─► ota, comparators, carrier, cm_servo; VCM = VDD/2
 decap ─► VDD and PVDD
 OUTP, OUTN ─► sampler ─► SAMP_A, SAMP_B ─► duty_counter (TCLK = 2049/16 fsw) ─► sdo
```

## 2. Results

The table gives each row of the specification's limits as measured by
`signoff run signoff/odedrive.toml` in the clean-clone CI run of this
release, at the four corners of the limits file (tt 1.8 V 27 C; ss_cold
1.62 V -20 C; ss_hot 1.62 V 85 C; ff_hot 1.98 V 85 C). The typical column and
the worst corner come from that run's table
(build/signoff/odedrive/spec/table.md). In every whole-driver run the OTA is
its extracted layout and the other blocks are schematics (marked "sch + ext
OTA"). The OTA's own loop rows are also judged by `signoff run
signoff/ota.toml` on the extracted OTA alone. The model is not built.

| row | limit | tt | worst corner | netlist | bench |
|---|---|---|---|---|---|
| gain | 2.88 to 2.94 V/V | 2.907 V/V | tt only | sch + ext OTA | transfer |
| full_scale | 1.426 V or more | 1.4538 V | 1.4534 V, ss_cold | sch + ext OTA | full_scale |
| pwm_loop_stability | 0.5% or less | 0.20% | 0.41%, ss_cold | sch + ext OTA | full_scale |
| efficiency | 85% or more | 92.4% | 89.1%, ff_hot | sch + ext OTA | efficiency |
| quiescent | 2.0 mW or less | 0.483 mW | tt only | sch + ext OTA | quiescent |
| supply_ripple_10k | 20 dB or more | 46.4 dB | 46.4 dB, tt | sch + ext OTA | ripple_10k |
| supply_dc | 1.1 mV or less | 0.342 mV | 0.453 mV, ff_hot | sch + ext OTA | supply_dc |
| offset | +-20 mV, mean +-3 sigma | -6.3 to +8.1 mV (20 seeds) | tt only | sch + ext OTA | offset |
| duty_code_a, duty_code_b | 0.2% or less | 0.036% | ss_cold 0.1 V refused as unsteady (pending); 0.036% worst of the other seven | sch + ext OTA | duty_code |
| ota_stability | 60 deg or more | 84.5 deg | 72.3 deg, ff_hot | extracted | ota_loop |
| cmfb_stability | 45 deg or more | 72.2 deg | 64.8 deg, ff_hot | extracted | ota_loop |
| carrier_stability | 60 deg or more | 83.2 deg | 82.8 deg, ff_hot | schematic | carrier_loop |
| carrier_servo_stability | 60 deg or more | 74.2 deg | 71.0 deg, ss_hot | schematic | carrier_loop |
| bias_startup | 10 us or less | 0 us | 0 us | schematic | startup |
| driver_startup | 200 us or less | 47.2 us | 55.0 us, ss_hot | sch + ext OTA | startup |
| output_noise (stretch) | 60 uVrms or less | 40.5 uVrms | 46.1 uVrms, ss_hot | sch + ext OTA | noise |
| servo_hold (own row) | +-0.1% of VDD | | -0.053%, ss_cold only | sch + ext OTA | servo_hold |
| thd_n, model_match, supply_ripple_217 | | model not built | | | model |
| selftest and flow rows | | not built | | | selftest, flow |

The output noise is an estimate from .noise of the linearized loop, because
ngspice has no periodic noise analysis. The rows that are not met, and every
part not built yet, are listed with their reasons in `signoff/pending`, which
CI prints. The common-mode servo's integrator rides on the average of the
OTA outputs, so the carrier's centre starts at the OTA's output common mode
and at full scale both halves switch in every period from the written state
at all four corners (doc/failures.rst, half A stuck high at full scale). The
one-off runs at the corner crossings are in doc/corners.rst, and the
full-scale runs with mismatch seeds in doc/design_review.rst (section 5).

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

`make sim` names its three runs as they start (the gain from `transfer`, and
`duty_code` at 0 V and 0.1 V in) and prints the gain and both duty codes with
their errors when all three end. It took 9 minutes 17 s at tt, because each
duty-code run settles the loop for 400 periods without the co-simulated
counter and only then counts with it.

`make ota` runs the OTA's AC, stability, start-up, common-mode and
offset-mismatch benches (`ota_offset` gives its sigma with `signoff sim
signoff/odedrive.toml ota_offset --corner tt --samples 20`).

`make selftest` runs the duty counter's self-checking testbench and reset
test in Icarus Verilog (`tb/`, a few seconds) and takes the counter through
the stock OpenROAD flow on sky130hd (`flow/`, 4 to 6 minutes), printing the
figures that the self-test and flow rows read.

`make model CORNER=tt TEMP=27 VDD=1.8` runs the model's block benches at that
condition, fits the Python model of the loop (`odedrive/model/`) and prints
THD+N, the 217 Hz rejection and the model's agreement with the transistors.
`make thd-long` sweeps THD+N against level and frequency from one fit at tt
and records the result in `doc/thd_long.rst`.

`make behaviour` runs the supply-step, overload and clock-loss benches of
`benches/behaviour.toml`, and `make curves` redraws the datasheet's curves
(`doc/datasheet.rst`); its duty-code curve reads the last `signoff run` of
the driver.

`make layout` draws the OTA with `layout/ota.tcl` in Magic, checks DRC and
LVS through `signoff run signoff/ota.toml --only drc,lvs,pex` and writes the
extracted netlist to `build/extracted/ota.spice` (about 10 s). `make
layout-png` redraws `doc/ota_layout.png`. The layout is about 477 x 101 um
(48,000 um2). The input pair is common-centroid (ABBA) with a dummy at each
end, the folding sinks, top sources and CMFB pair are interleaved ABBA, the
tail is split either side of the CMFB tail device, and the Miller capacitors
and nulling resistors are mirrored.

![OTA layout](doc/ota_layout.png)

## 4. Sign-off

The project is signed off by the `signoff` command, which is required and is
installed on the machine image: `signoff run signoff/odedrive.toml` runs every
bench at the four corners of the limits file, with 20 mismatch seeds for the
offset row, and reruns the planted carrier fault. Only a last line of SIGNOFF PASS
means signed off. SIGNOFF OPEN means that everything that failed is in
`signoff/pending`.

`signoff run signoff/ota.toml` gates the drawn OTA on DRC (KLayout's deck and
Magic's full rules), LVS and the extracted `ota_stability` at the four
corners, and reruns its planted layout fault. Every whole-loop bench of
`signoff/odedrive.toml` simulates the extracted OTA.

`.ci/run` installs what it needs, builds the netlists, the OTA layout and the
co-simulation library from source, runs `make test` and then `signoff run` on
every configuration in `signoff/`. The last clean-clone CI run, with an empty
HOME, took 1672 s (28 minutes) on 8 cores and ended SIGNOFF OPEN for the
driver and SIGNOFF PASS for the OTA. The spec check took 1635 s and the rerun
of the planted carrier fault 8 s. The duty-code runs set that time: each
took a settle run of 435 to 631 s and a counting run of 445 to 708 s, with
all eight cases running side by side with the other benches. The other
benches take 30 to 200 s a run (`rusage` at the end of each run's log).

`benches/crossings.toml` adds the four corner crossings to the driver's
configuration for one-off runs; `doc/corners.rst` gives their command and
figures.

## 5. Tree

| folder | contents |
|---|---|
| `cells/<cell>/` | xschem leaf cells and symbols |
| `spice/` | top level, bench models, written start state |
| `benches/` | one ngspice deck a bench; the crossing corners |
| `layout/` | Magic script of the OTA and its picture script |
| `rtl/` | duty counter and its co-simulation wrapper |
| `tb/` | the counter's self-checking testbench, reference model and reset test |
| `flow/` | OpenROAD flow script, settings and constraints of the counter |
| `odedrive/` | measurement code; `model/` holds the Python model of the loop |
| `tests/` | pytest; `faults/` holds the planted faults |
| `signoff/` | configuration, locked limits copy, pending list |
| `doc/` | datasheet, design review table, failure notes, corner crossings, curves |
