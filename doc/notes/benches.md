# Bench notes

Each entry is a first cut of a bench that missed, with its cause and the fix that was kept.

## Trip point read from the third stage did not match the decisions

The first trim bench read the trip point where the third stage's outputs thp and thn cross in a slow ramp, with the comparator idle. In one of five tt seeds this gave a residual of 3.55 mV at a code the search had found from the comparator's own decisions. The crossing leaves out the output latch, whose input pair adds its own offset at the third stage's output, so it is not the point at which the comparator decides. The bench now drives en from a steady 120 ns strobe once calibration has ended, records every decision while the input ramps up and down, and takes each trip point midway between the last decision of one sign and the first of the other. The tt seeds then gave residuals of 0.08 to 0.24 mV.

## Converter benches ran past the time-out

At reltol = 1e-4 the adc bench had not reached its end after 30 minutes at tt. During a conversion the median time step is about 20 ps, and each Newton iteration loads about a thousand PSP transistors. reltol was first raised to the ngspice default of 1e-3, which halves the run time, and the benches now stop once the last conversion they need has ended (adc at 12.85 us, ripple at 10.9 us). reltol later went back to 1e-4 with looser absolute and charge tolerances, as the last note says.

## Behavioural input sources stopped the trim bench

One trim seed stopped with 'timestep too small' at the branch of the B-source that formed the negative input. The two inputs are now plain PWL sources typed out from the same ramp.

## npn13G2 instances stopped runs at reltol 1e-3

With reltol = 1e-3 most trim seeds stopped during calibration with 'timestep too small' in a diode-connected npn13G2 (the vcasn reference xcs_q, a latch diode unit or the clamp replica), and the adc bench stopped at tt. rshunt = 1e12, gmin = 1e-11, trapezoidal integration, selft = 1 and an emitter resistor on xcs_q did not cure it. One tt seed that stopped at 1.15 us ran through to the end of the test window at reltol = 1e-4 with abstol = 1e-10 and chgtol = 1e-13, and took about as many time points as a plain reltol = 1e-3 run. Every simulation now uses these tolerances. abstol of 100 pA is under 1% of the 17 nA trim unit current, so it moves a trip point by far less than a trim step.
