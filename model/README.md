# Real-number model of the channel

mekchop.sv is a SystemVerilog model of the whole channel in real numbers, written so that each
physical step is one process: the sensor's charge at the excitation edge, the charge amplifier's
settled output at the end of the half, the demodulator's share into its holds, the RC filter and
the hub ADC's sampling capacitor. It runs on Icarus (`iverilog -g2012`) and is used for the records
that are too long for transistors: the 1 g, 34 Hz spectrum and the linearity sweeps. Voltages in
the model are deviations from vcm, and op and on are mirrors of each other.

## Equations

Each half lasts `t_half_ns`. The reset holds for `t_half_ns - t_window_ns`, then the proof mass
steps by `vp` (up in half H, down in half L) and the charge amplifier settles for `t_window_ns`.
With dC taken from the input table at the edge, the charges into the two inputs are

    qP = ±(dC + e_pf)·vp,   qN = ±(-dC + e_pf)·vp

and op at the end of the half is

    op = Vos + injection/Cf ± r + (qP - qN)/Cf · F · 1/(1 + 1/L) · (1 - exp(-t_window_ns/tau_ns))
    F  = 1 + Cf/(2K(1 + T)) - e/(K(1 + T))
    L  = beta·A/2,   1/A = 1/A0 + (1/A_fs - 1/A0)·(s/0.41 V)²

with on = -op, Cf = `cf_pf`, K = `k_pf`, T = `t_icm_db` and A0 = `a0_db` in linear units, A_fs =
`a0_fs_db`, and s the ideal swing of one output, (qP - qN)/Cf·F. The ± takes the excitation's
sign, so the residue r = `residue_mv` follows the excitation while the offset Vos = `offset_mv`
and the injection = `injection_fc` repeat in both halves.

At the end of a half the demodulator's new samples are s1 = op, s2 = on after half H and s1 = on,
s2 = op after half L, and each hold shares with its sample:

    y <- (ch·y + cs·s)/(ch + cs)

The hold node (ch + cs) then drains through `r_lpf_kohm` into the output node, which holds
`c_lpf_pf` and, while the ADC tracks, `c_adc_pf` as well. The two nodes are solved exactly between
events (their charge is kept and their difference decays with R·C1·C2/(C1 + C2)), so there is no
time step. The ADC capacitor keeps its charge between its tracking intervals and shares it with
the output node when it reconnects. The output is vdiff = outp - outn.

The input CM loop's factor F and the loop gain L are those of the plan's Operation and Loop gains
sections. For an ideal channel the output settles at 4·dC·vp/Cf (200 mV per +100 fF at 1 pF).

## Parameters

Every name must be in the parameter file, one `name value` a line, with `#` starting a comment.

| name | unit | meaning | block run that sets it in the shipped files (`make params`) |
|---|---|---|---|
| vp | V | excitation step, vrefh - vrefl | model bench: the mass's swing between the halves |
| cf_pf | pF | Cf at the corner, with any layout capacitance across it | model bench: the extracted core's capacitors between eln and op, with the kit's MIM unit at the corner |
| a0_db | dB | OTA differential DC gain A_dm at zero swing | loop bench dm_dc_db plus 20·log10(2/beta) |
| a0_fs_db | dB | A_dm with each output 0.41 V from vcm | headroom bench, the lower of plus_loop_db and minus_loop_db, plus 20·log10(2/beta) |
| beta | 1 | feedback factor of the differential loop | model bench: Cf over K |
| tau_ns | ns | settling time constant of the differential loop | 1/(2·pi·dm_ugf_hz) from the loop bench |
| t_icm_db | dB | input CM loop gain T at DC | loop bench icm_dc_db |
| k_pf | pF | total capacitance K at one input | model bench: the sensor, pads, extracted core and wiring at the corner |
| e_pf | pF | sensor rest minus cancellation unit | model bench: the bench sensor's rest less the cancellation MIM at the corner |
| offset_mv | mV | OTA offset at each output | model bench: op - on at the reset release at zero input, halved |
| injection_fc | fC | charge left on Cf by the reset's release, same sign in both halves | model bench, at zero input |
| residue_mv | mV | residue per output with the excitation's sign | model bench, at zero input |
| t_half_ns | ns | half-period | model bench (1000) |
| t_window_ns | ns | excitation edge to the end of the half | model bench (about 738) |
| cs_pf, ch_pf | pF | demodulator sampling and hold capacitors | model bench: netlists at the corner, the hold with its wiring and half the filter resistor's body |
| r_lpf_kohm, c_lpf_pf | kohm, pF | filter resistor and capacitor a side | model bench: the kit's resistor and MIM at the corner |
| c_adc_pf | pF | hub ADC sampling capacitor a side | model bench: bench/hub_adc.spice (2) |
| adc_period_us, adc_track_us, adc_start_us | us | hub ADC timing | model bench: bench/fixture.spice (10, 2, 8) |

The model bench (scripts/model_bench.tcl, row model_agreement) writes its own parameter file in
each run folder at each corner. It reads vp, a0_db, tau_ns, t_icm_db, the offset, injection,
residue and window from one 130 us run of the extracted channel (the OTA's gain as the change of
op - on over the change of elp - eln between the halves at +100 fF), and the capacitors and
resistors from the netlists with the kit's unit values at the corner. That run's swing is only
+-0.1 V a side, so the bench sets a0_fs_db equal to a0_db and its model is linear. Without the
-e/(K(1 + T)) term of the input CM factor the bench's errors would read -0.13, +0.15 and +0.08 %
at tt, ss_cold and ff_hot instead of -0.11, +0.46 and -0.24 %, so that term of the plan may
belong in the offset rather than in the gain; it stays until a run with a larger e shows which.

typical.params, ss_cold.params and ff_hot.params, which the records use, are generated by
`make params` (scripts/params.tcl) from signoff sim of the loop, headroom and model benches at each
corner with the charge amplifier extracted from its layout, as the table's last column says, so
cf_pf carries the layout's capacitance across Cf. The loop and headroom benches read their loop
gains at 10 kHz, which is used as the DC gain here. Each file names the commit it was generated on.
The model bench also runs the model with the shipped file of its corner on the same stimulus, and
the model_agreement row judges both figures, so a shipped file that no longer matches the drawn
channel fails CI.

## Running it

    make model-tests                 # the testbench, mekchop_tb.sv
    make spectrum PARAMS=FILE        # doc/spectrum.txt and doc/plots/spectrum_34hz.png
    make sweep PARAMS_tt=FILE ...    # doc/sweep.txt, with PARAMS_ss_cold and PARAMS_ff_hot too

The runner is called as

    vvp build/model/mekchop.vvp +params=FILE +input=FILE +out=FILE [+noise_af=N +seed=S] [+out_step_ns=N]

The input is dC in pF against time in s, linear between rows, and the output is `time_s vdiff_v`
every 25 ns over the input's span. `+out_step_ns` makes the output step coarser for long records.
The spectrum uses 10000, so its rows fall at the end of every ADC tracking interval. `+noise_af`
adds white noise to dC with one Gaussian draw a half (sigma = N·sqrt(fs/2) at fs = 1/t_half), from
`$dist_normal` with the given seed. A missing file, a missing or unknown name and a value that is not
a number end the run with `$fatal`, and vvp exits with status 1. tests/model.test checks that.

The model runs about 30 to 35 s of one core per second of channel time (1.32 s took 39 to 46 s),
nearly all of it in Icarus's handling of real variables, so the 1.31 s spectrum takes under a
minute. The 14.6 ms sweep takes about 2 s a corner.

## Records

doc/spectrum.txt and doc/plots/spectrum_34hz.png come from `make spectrum`, doc/sweep.txt from
`make sweep`. The spectrum's floor is read at the hub ADC's rate, as the hub would see it, and
there it reads 7.59 ug/rtHz against the 7.0 ug/rtHz injected (1.26 aF/rtHz over 180 fF/g), 8.4 %
high. A 0.27 s run with the same parameters, noise and seed, read every 1 us instead
(`+out_step_ns=1000`, the last 2^18 samples), gives 7.01 ug/rtHz. The excess is therefore the noise
between 50 and 500 kHz, which the 20 kHz filter only partly removes and the ADC's 100 kHz sampling
folds into the band. HD2 reads at the noise in its own bins, and HD3 (-79.7 dBc at tt) is what
`a0_fs_db` predicts for a cubic term, c·a²/4 with c = (1/L_fs - 1/L_0)/(0.41 V)².

## The testbench

mekchop_tb.sv runs eleven copies of the model side by side from tests/cases/model_ideal.params
(300 dB of gain and input CM loop gain, 1 ps of settling, nothing else) and reads each over 380 to
400 us, after a step of dC at 10 us. The ideal sensitivity must be 4·dC·vp/Cf within 1 uV. A loop
gain of 40 dB must lower it by exactly 1/(1 + 1/100), and the same holds at full swing with only
`a0_fs_db` at 40 dB of loop gain. A window of ln(100) time constants must leave 1 %, and an input CM
loop of 20 dB with e = 0.25 pF on 10 pF must give F. Offsets of +5 and -5 mV and injections of +5
and -5 fC must leave less than 1 uV at zero input. What they do leave (0.31 uV) is the hub ADC's
share, which falls in one H and one L half of every five periods. A residue of 1 mV must give 2 mV.
The loader must refuse a missing file, a missing name, a garbled number, a number with a unit and
an unknown name.

A copy of the model with the demodulator's two halves exchanged (v1 taking on in half H) fails the
five sensitivity checks and the residue check with the sign reversed.

## What it leaves out

- The share happens at the half boundary. In the circuit the sharing switches close with the
  sampling phase, about 270 ns later, so during the reset each hold node has no sampling
  capacitor on it. This changes the ripple at the filter, not its settled value.
- The halves start at 0 with half H. The transistor bench's clock starts at 100 ns and the
  divide-by-four picks its own state, so the hub ADC's window sits differently against the halves.
- op and on are exact mirrors about vcm. The output CM loop, the CMFB's two refresh sets and the
  dummy load on on are not modelled.
- Settling is one exponential with tau_ns. There is no slewing, and the reset's own settling
  enters only through residue_mv.
- dC is taken at the excitation edge. A change of dC inside the window moves no charge until the
  next edge.
- The nonlinearity comes only from the loop gain's change with swing, interpolated between the
  loop bench and the headroom bench as 1/A quadratic in the swing. Sampling injection and switch
  leakage across the signal are left out, so the model reads less than the transistors.
- Noise is one white density on dC. The supply and its tones, switch leakage, temperature and
  mismatch are not modelled.

With the model bench's stimulus (0 for 70 us, then +100 fF, averages over 50 to 70 and 110 to
130 us) the shipped files give 194.08, 172.95 and 219.09 mV per +100 fF at tt, ss_cold and ff_hot,
against 193.86, 172.07 and 218.84 mV for the extracted channel in the same runs (the model bench
in the CI run of commit 4b3b477): +0.11, +0.51 and +0.11 %
(doc/notes/model-parameter-files.md).
