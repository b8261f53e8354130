# Plots

The datasheet's plots are generated from bench runs. Each is made by a make target from the runs listed
below and names its corner and the commit of its run in its title. doc/plots/plot.py draws the tuning,
lock, noise and settling plots with matplotlib, and flow/plot.py draws the routed sequencer with KLayout.

## 1. Plots and runs

The following table gives each plot with its target and the runs it was drawn from.

| Plot                    | Target        | Run                                                                  | CPU time          |
|-------------------------|---------------|----------------------------------------------------------------------|-------------------|
| tuning.png              | plot-tuning   | tuning bench at tt (commit 1b2b496), ss (54d917f) and ff (80cf9c8)   | 302, 332, 365 s   |
| lock_model.png          | plot-lock     | model bench at tt in the clean-clone CI run on commit 5e5e040        | 356 s (ngspice)   |
| noise_model.png         | plot-noise    | the same model bench run                                             | (in the above)    |
| settling_transistor.png | plot-settling | loop bench with --full-settling at tt, commit fde7198                | 81.4 CPU-minutes  |
| flow_sequencer.png      | flow-plot     | flow bench, commit 3f29c53                                           |                   |

The model bench is the one of the clean-clone CI run (`signoff run`), and the plots were drawn with `make
plot-lock plot-noise MODEL_RUN=build/signoff/bausel/spec/model/tt/model_tt` in that run's clone. Without MODEL_RUN both targets run
the model bench at tt first and read build/runs/model_tt.

## 2. Tuning curves

tuning.png shows the ring frequency against vctl in bands 0 to 7 at tt, ss and ff, with 2.5 and 5.0 GHz
marked. benches/tuning.py runs the oscillator bench's own deck and measurement (biasgen and ring with
div2 and the output buffer as loads, vctl behind 1 kohm) at five points equally spaced over the control
window, 0.25 V to vdd - 0.25 V. It writes the points with their corner, commit and vdd to
build/tuning_CORNER.csv, and `make plot-tuning` runs each missing corner before it draws.

The band ends of the tuning runs agree with the oscillator bench's fmin and fmax at the same corner
within 0.3 %, as the following table shows. The oscillator bench figures are those of the leaf cell
notes, section 9.3 (osc bench at commit 3c3a522, whose cells and deck are unchanged in the tuning runs).

| Corner | fmin, tuning | fmin, osc | fmax, tuning | fmax, osc  |
|--------|--------------|-----------|--------------|------------|
| tt     | 0.7623 GHz   | 0.762 GHz | 8.7562 GHz   | 8.753 GHz  |
| ss     | 1.0262 GHz   | 1.026 GHz | 6.5546 GHz   | 6.555 GHz  |
| ff     | 0.4975 GHz   | 0.496 GHz | 11.5185 GHz  | 11.519 GHz |

The tuning bench plans each run from its own frequency guess, so the step and length of a run can differ
from the oscillator bench's run at the same point. The ff fmin is the only figure that differs by more
than 0.05 %.

## 3. Lock from reset

lock_model.png shows a lock from reset at N = 20 and N = 10: the ring frequency, the phase error at each
fb_clk rise, the band and the hold, oe and locked outputs against time from reset release. The sequencer
RTL runs in Icarus around the cycle-by-cycle plant typed from the model bench's tt fit, as the model
bench's lock time is measured. Each lock run keeps lock_trace.json in its folder (lock_nN), with the
sequencer's outputs, vctl and the ring frequency of every reference cycle, and the model bench keeps its
fit with the commit in record/fit.json. The trace holds the sequencer's outputs only, so its internal
count is not shown.

The lock times of the plotted run are given in the following table.

| N  | Band | Lock time |
|----|------|-----------|
| 20 | 6    | 1156 ns   |
| 10 | 1    | 1108 ns   |

## 4. Phase noise by source

noise_model.png shows the model's output phase noise at N = 20 (5.007 GHz in the kick run) from 10 kHz to
125 MHz at tt, one curve a source and their total, with each source's integrated random jitter in the
legend. The model bench writes the output time error spectrum of each source to record/noise.json in its
run folder, and the plot takes L(f) and the rms jitter from it with the model's own functions. The
integrated figures of the plotted run are given in the following table.

| Source    | rj, 10 kHz to 125 MHz |
|-----------|-----------------------|
| ring      | 1.714 ps rms          |
| biasgen   | 1.857 ps rms          |
| pump_int  | 0.142 ps rms          |
| pump_prop | 0.153 ps rms          |
| total     | 2.535 ps rms          |

## 5. Transistor settling from the preset

plot-settling draws the phase error of every reference cycle of the settling run with every block as
transistors, from the log that `make full-settling` leaves (build/full_settling_CORNER.log, or
SETTLING_LOG). That log holds each cycle's phase error, the settled time and the corner, and the
full-settling target now writes the run's commit on its first line. The plot was drawn from the run at
tt on commit fde7198 (`make full-settling CORNER=tt`, 1 ps largest step, 81.4 CPU-minutes). Its two trim
runs left the ring 0.035 % off its target, the first phase error was -113.7 ps, and the loop settled
within ±10 ps of its final mean in 52 ns, with a mean error over its last 20 cycles of -0.99 ps.

## 6. Routed sequencer

flow_sequencer.png is rendered by flow/plot.py (`make flow-plot`) with KLayout from the flow's
6_final.gds of the flow bench run on commit 3f29c53, showing the metals M1 to M7 of the routed sequencer.
