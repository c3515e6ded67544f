* time-step grid for the whole-modulator benches
* The kit's PSP models come in through OSDI, which gets no predicted start after a
* rejected Newton step, so a step that jumps across a switching edge can end a run
* with "timestep too small", and the halved steps that follow are too short for the
* matrix to resolve. Breakpoints every 3 ns for 45 ns after each clock edge, and
* through the supply ramp, keep the step short wherever the circuit switches. The
* grid is offset by 0.5 ns from the clock corners, because two breakpoints a
* rounding error apart force a step far below what the matrix can resolve.
* Nothing but its own resistor loads it. ramp_grid sets how many 12 ns periods of
* the ramp grid run from t = 0.
vgrid grid 0 pwl(0 0 3n 1m 6n 0 9n 1m 12n 0 15n 1m 18n 0 21n 1m 24n 0 27n 1m 30n 0
+ 33n 1m 36n 0 39n 1m 42n 0 45n 1m 55n 0 70n 1m 500n 0 r=0) td=0.5005u
rgrid grid 0 1k
vgridup gridup 0 pulse(0 1m 0 3n 3n 3n 12n {ramp_grid})
rgridup gridup 0 1k
