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

The table gives each row of the specification's limits and the driver's own
rows as measured by `signoff run signoff/odedrive.toml` in the clean-clone CI run of commit 6b5fc41, at the
four corners of the limits file (tt 1.8 V 27 C; ss_cold 1.62 V -20 C; ss_hot
1.62 V 85 C; ff_hot 1.98 V 85 C). In every whole-driver bench the OTA is its
extracted layout and the other blocks are schematics; signoff marks the
figure by the cells it judges. Rows read from the Python model are marked
model. The OTA's own loop rows are also judged by `signoff run
signoff/ota.toml` on the extracted OTA alone. The same table, generated from
that run's values by `make characteristics`, is section 5 of
`doc/datasheet.rst`.

| row | limit | tt | worst corner | netlist | unit |
|---|---|---|---|---|---|
| efficiency | 85 or more | 92.44 | 89.08 at ff_hot | schematic | % |
| supply_ripple_10k | 20 or more | 47.67 | 41.91 at ss_hot | schematic | dB |
| supply_dc | 1.1 or less | 0.0419 | 0.3952 at ff_hot | schematic | mV |
| offset | -20 to 20 | -6.207 to 8.129 (tt, 3sigma of 20 samples) | tt only | schematic | mV |
| quiescent | 2 or less | 0.4825 | tt only | schematic | mW |
| duty_code_a | 0.2 or less | not run |  |  | % of period |
| duty_code_b | 0.2 or less | not run |  |  | % of period |
| thd_n | 0.5 or less | 0.03368 | 0.03912 at ff_hot | model | % |
| supply_ripple_217 | 50 or more | 101.4 | 99.92 at ff_hot | model | dB |
| output_noise | 60 or less | 40.49 | 46.05 at ss_hot | schematic | uVrms |
| model_match | 2 or less | 0.004053 | 0.05041 at ff_hot | model | % |
| gain | 2.88 to 2.94 | 2.908 | tt only | schematic | V/V |
| full_scale | 1.426 or more | 1.454 | 1.454 at ss_hot | schematic | V |
| pwm_loop_stability | 0.5 or less | 0.1152 | 0.2562 at ss_hot | schematic | % of period |
| ota_stability | 60 or more | 84.54 | 72.32 at ff_hot | configured | deg |
| cmfb_stability | 45 or more | 72.17 | 64.81 at ff_hot | configured | deg |
| carrier_stability | 60 or more | 83.16 | 82.78 at ff_hot | schematic | deg |
| carrier_servo_stability | 60 or more | 74.17 | 70.97 at ss_hot | schematic | deg |
| bias_startup | 10 or less | 0 | 0 at tt | schematic | us |
| driver_startup | 200 or less | 48.29 | 55.83 at ss_hot | schematic | us |
| selftest_bench | 0 or less | 0 | tt only | configured |  |
| selftest_reset | 0 or less | 0 | tt only | configured |  |
| flow_setup_slow | 0 or more | 3.501 | tt only | configured | ns |
| flow_hold_slow | 0 or more | 0.5863 | tt only | configured | ns |
| flow_setup_fast | 0 or more | 4.363 | tt only | configured | ns |
| flow_hold_fast | 0 or more | 0.1412 | tt only | configured | ns |
| flow_drc | 0 or less | 0 | tt only | configured |  |
| servo_hold | -0.1 to 0.1 |  | -0.1044 at ss_cold | schematic | % of VDD |
| comparator_range_delay | 20 or less | 12.6 | 16.51 at ss_cold | schematic | ns |

In the netlist column, schematic means that the blocks other than the OTA
were simulated from their schematics, with the OTA extracted wherever the
bench holds it; configured means the netlist that the configuration names
(the extracted OTA for the loop rows, the RTL and the routed counter for the
self-test and flow rows). The output noise is an estimate from .noise of the
linearized loop, because ngspice has no periodic noise analysis.

That run failed on two items, both mended after it. The eight duty-code
cases did not run, because their counting deck looked for its start state
in `benches/` instead of its run folder. `servo_hold` read -0.104% of VDD
against its 0.1% limit, because its written start state was taken before
the comparator's loads were made LVT; from a state taken again it reads
-0.058% (`signoff sim signoff/odedrive.toml servo_hold --corner ss_cold`).
Two single duty-code runs with the comparator's LVT
loads give: ss_cold at 0.1 V, 0.0003% (A) and 0.017% (B) with a window
spread of 0.99 ns (made before the deck builder's change that broke CI);
tt at 0 V, 0.0057% and 0.0057% with a spread of 0.26 ns (with the mended
builder; 910 s settle, 841 s count). The other six cases were not run with
the new comparator. The one-off runs at the corner crossings are in
doc/corners.rst, and the supply-step, overload and clock-loss runs in
section 9 of the datasheet.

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
their errors when all three end. It took 9 minutes 17 s at tt on the machine
of earlier runs; on the machine of the last CI run it was not timed, and the
duty-code runs' times there suggest about 2.5 times as long. Each duty-code
run settles the loop for 400 periods without the co-simulated counter and
only then counts with it.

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
offset row, and reruns the three planted faults (the carrier's Miller
capacitor, the bias cell's VCM divider and the counter's window). Only a
last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is in
`signoff/pending`.

`signoff run signoff/ota.toml` gates the drawn OTA on DRC (KLayout's deck and
Magic's full rules), LVS and the extracted `ota_stability` at the four
corners, and reruns its planted layout fault. Every whole-loop bench of
`signoff/odedrive.toml` simulates the extracted OTA.

`.ci/run` installs what it needs, builds the netlists, the OTA layout and the
co-simulation library from source, runs `make test` and then `signoff run` on
every configuration in `signoff/`. The last clean-clone CI run, with an empty
HOME, took 3437 s (57 minutes) on 8 cores, above the 30-minute aim, and
ended SIGNOFF FAIL for the driver (the two items above) and SIGNOFF PASS for
the OTA. Its spec check took 3106 s and the three planted faults 269 s. The
duty-code cases set that time: on this machine a settle run takes 1136 to
1558 s and a counting run about 1300 s, 2.4 to 3 times what the same runs
took in earlier CI runs (doc/failures.rst, bench time), so the driver's
configuration doubles every time-out.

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
