# Step bound of the spur bench's lock runs

## Symptom

The first lock runs of the spur bench used a 5 ps bound on the time step, to keep the bench near 3 CPU minutes a corner. At ff the first run stopped with "Timestep too small" at the first reference edge, on the inner node of the reference's bench driver. At tt the search for the locked phase did not converge in six runs. The drift of vctrl per cycle was steady within each run, but it was not monotonic in the fb_clk offset below about 0.6 ps (0 ps gave −0.20 µV a cycle, +0.02 ps −0.46 µV, +0.57 ps +0.26 µV), and a secant through two close runs followed that error instead of the detector. At ff a 3 ps bound ran, but gave 2.7 times the charge per cycle and 2.3 times the vbp ripple of a 2 ps bound.

## Cause

The bench driver's inner node has only its wire load, and its edge at ff takes a few picoseconds. With a 5 ps bound the trapezoidal rule lets that node ring, and the step control collapses. At tt the same coarse steps place the pump pulses' edges with an error of a few tenths of a picosecond, which is the size of the offsets that the search must resolve.

## Fix

The lock runs use a 2 ps bound, the same as the loop bench. At tt and ss the charge per cycle is then monotonic and repeats within 0.01 µV of vctrl a cycle, and the search converges in three runs. At ff it is still not monotonic within about 0.3 ps of the locked phase (0.43 ps gave +0.14 µV a cycle, 0.48 ps +0.18 µV, 0.64 ps −0.24 µV), and a search held to 0.1 ps ran out of its six runs. The slope of the charge against the offset is now taken from the first two runs, 10 ps apart, and kept. The search stops when the next step is under 0.1 ps, or when two runs of opposite charge lie within 0.3 ps of each other, and then keeps the run nearer zero charge. locked_offset_ps therefore carries an error of up to 0.3 ps. Each lock run costs 50 to 80 s of CPU, so the bench takes 3 to 5 CPU minutes a corner.
