* Input of one run per code, times scaled by the deck's window_scale, tones at the deck's pass_hz and
* stop_hz. In the 2 MHz channel the 10 MHz tone rises over its first 300 ns
* and is read from 300 ns to 600 ns, then moves a quarter period later and is read again from 800 ns
* to 1.1 us. Nothing else enters before then, so that neither the ADC's level-dependent kick nor its
* mixing of the 2 MHz tone to 8 and 12 MHz reaches the two phases. The level then ramps from zero with
* the 2 MHz tone, its slope rising over the first 300 ns, and the ramp's last 500 ns give the DC gain
* from the slope and the 2 MHz response, 1 us after the ramp starts. A mismatch sample
* (MC_MM_SWITCH = 1) runs the ramp alone. The 1 MHz channel's ring settles half as fast, so its deck
* doubles every time.
.param rise={300n * window_scale}
.param ramp_start={1.1u * window_scale * (1 - MC_MM_SWITCH)}
.param ramp_time={1.5u * window_scale}
.param move_at={ramp_start - 500n * window_scale}
.param run_time={ramp_start + ramp_time}
.csparam run_time={run_time}
* +-20 mV a side at the ramp's end. The slope must stand well above the ring that the 2 MHz tone's
* start leaves, and with half of it the reading 900 ns after the start still lay 0.03 dB off. The 2 MHz
* tone rides on the level where the slope is read, so a gain that follows the level cancels.
bstepp sourcep passp v = 0.8 + 20m * rampshape(time)
bstepn sourcen passn v = 0.8 - 20m * rampshape(time)
bpassp passp stopp v = 5m * envelope(time - ramp_start) * sin(2 * pi * pass_hz * time)
bpassn passn stopn v = -5m * envelope(time - ramp_start) * sin(2 * pi * pass_hz * time)
bstopp stopp 0 v = 5m * envelope(time) * sin(2 * pi * stop_hz * (time - 0.25 / stop_hz * moveshape(time - move_at)))
bstopn stopn 0 v = -5m * envelope(time) * sin(2 * pi * stop_hz * (time - 0.25 / stop_hz * moveshape(time - move_at)))
.func envelope(t) {t < 0 ? 0 : t < rise ? 0.5 - 0.5 * cos(pi * t / rise) : 1}
* The move takes the deck's move_time, a raised cosine. A move within 1 ns puts a step into the input,
* whose ring in the 1 MHz channel still stood at 1 mV to 2 mV, as large as the 5 MHz output, in the
* second stretch 400 ns later.
.func moveshape(t) {t < 0 ? 0 : t < move_time ? 0.5 - 0.5 * cos(pi * t / move_time) : 1}
.func rampshape(t) {(t < ramp_start ? 0 : t < ramp_start + rise ? (t - ramp_start) ** 2 / (2 * rise) : t - ramp_start - rise / 2) / (ramp_time - rise / 2)}
