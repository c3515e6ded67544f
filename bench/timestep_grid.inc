* time-step grid for the whole-modulator benches
* The kit's PSP models come in through OSDI, which gets no predicted start after a
* rejected Newton step, so a step that jumps across a switching edge can end a run
* with "timestep too small", and the halved steps that follow are too short for the
* matrix to resolve. Breakpoints after each clock edge keep the step short wherever
* the circuit switches: every 0.75 ns where the ramps of clkgen cross their
* inverters (5 to 10 ns and 17 to 25 ns, where the comparator also decides),
* every 2 to 3 ns elsewhere up to 45 ns, and every 3 ns through the supply ramp. The
* grid is offset by 0.5 ns from the clock corners, because two breakpoints a
* rounding error apart force a step far below what the matrix can resolve.
* Nothing but its own resistor loads it. ramp_grid sets how many 12 ns periods of
* the ramp grid run from t = 0, and grid_start the first clock edge plus 0.5 ns.
vgrid grid 0 pwl(0 0 1.5n 1m 3n 0 5n 1m 5.75n 0 6.5n 1m 7.25n 0 8n 1m 8.75n 0 9.5n 1m
+ 12.5n 0 15n 1m 17n 0 17.75n 1m 18.5n 0 19.25n 1m 20n 0 20.75n 1m 21.5n 0 22.25n 1m
+ 23n 0 23.75n 1m 24.5n 0 27.5n 1m 30n 0 33n 1m 36n 0 39n 1m 42n 0 45n 1m 55n 0 70n 1m
+ 500n 0 r=0) td={grid_start}
rgrid grid 0 1k
vgridup gridup 0 pulse(0 1m 0 3n 3n 3n 12n {ramp_grid})
rgridup gridup 0 1k
