# ------------------------------------------------------------------
# envelope.py: keyed stage's envelope model and its spectra
# ------------------------------------------------------------------
import numpy as np

CODES = 17                  # modulator codes 0 to 16
HOLD_OFF, KEY, RUN, SETTLE = range(4)
TIMER_FULL = 7              # the sequencer's saturating timer
PARKED = CODES              # state index of the hold-off: gate parked, bleeder on


class EnvelopeError(Exception):
    """Parameters or inputs that cannot give a trustworthy envelope."""


# ---- bit sequence and sequencer

def prbs9(count, seed=0x1FF):
    """PRBS-9 (x^9 + x^5 + 1) from a non-zero 9-bit seed."""
    if not 0 < seed < 512:
        raise EnvelopeError(f"PRBS-9 seed {seed} is not a non-zero 9-bit value")
    state, bits = seed, np.empty(count, int)
    for k in range(count):
        new = ((state >> 8) ^ (state >> 4)) & 1
        bits[k] = new
        state = ((state << 1) | new) & 0x1FF
    return bits


def data_at_clocks(bits, clocks_per_bit):
    """DATA at each clock edge for bits held clocks_per_bit clocks each."""
    if clocks_per_bit < 1 or int(clocks_per_bit) != clocks_per_bit:
        raise EnvelopeError(f"{clocks_per_bit} clocks a bit is not a whole number")
    return np.repeat(np.asarray(bits, int), int(clocks_per_bit))


def sequence(data, ramp):
    """Code, gate parked and bleeder on during each clock, from DATA at each edge."""
    # ook_seq's state table from the hold-off with VMOD bled. DATA passes two flops, so an edge acts
    # on DATA of two edges before.
    if ramp not in range(4):
        raise EnvelopeError(f"RAMP {ramp} outside 0..3")
    period = 1 << ramp
    state, timer, code = HOLD_OFF, 0, 0
    near = far = 0
    out = np.empty((len(data), 3), int)
    for n, bit in enumerate(data):
        if n > 0:
            state, timer, code = next_state(state, timer, code, far, period)
        far, near = near, int(bit)
        out[n] = code, state == HOLD_OFF, state == HOLD_OFF
    return out[:, 0], out[:, 1].astype(bool), out[:, 2].astype(bool)


def next_state(state, timer, code, data, period):
    """One clock edge of the state table, with data the synchronised DATA."""
    counted = timer if timer == TIMER_FULL else timer + 1
    tick = timer >= period - 1

    if state == HOLD_OFF:
        if timer == TIMER_FULL and data:
            return KEY, 0, code
        return state, counted, code

    if state == KEY:
        return (RUN, 0, code + 1) if data else (SETTLE, 0, code)

    if state == RUN:
        if tick and not (data and code == CODES - 1):
            if data:
                return RUN, 0, code + 1
            return (SETTLE if code <= 1 else RUN), 0, code - 1
        return state, counted, code

    if tick and data:
        return RUN, 0, code + 1
    if timer == TIMER_FULL:
        return HOLD_OFF, 0, code
    return state, counted, code


def hard_keying(data, samples_per_clock):
    """The reference envelope: the supply and the gate switched with DATA in one step, between the
    plateau and nothing."""
    return np.repeat(np.asarray(data, int) > 0, samples_per_clock).astype(complex)


# ---- stage on Cmod

class KeyedStage:
    """VMOD's charge balance on Cmod and the output phasor against VMOD.

        Cmod dV/dt = I_mod(code, V) - I_stage(V)       gate running
        Cmod dV/dt = I_bleed(V)                        hold-off, gate parked
        a(V)       = phi + (1 - phi) c(V)              output against the plateau's, gate running

    V is the choke's end of VMOD. I_mod is the modulator's current into it at each code with VPA
    at the corner's supply, I_bleed the same at code 0 with the bleeder on, I_stage the stage's
    mean input current (so R_dc = V / I_stage), c the Class-E part of the output against V over its
    value on the plateau, and phi the gate's feedthrough over the plateau's phasor."""

    def __init__(self, v_mod, i_codes, i_bleed, v_stage, i_stage, c_stage, phi, cmod, v_plateau):
        self.v_mod = np.asarray(v_mod, float)
        self.i_codes = np.asarray(i_codes, float)
        self.i_bleed = np.asarray(i_bleed, float)
        self.v_stage = np.asarray(v_stage, float)
        self.i_stage = np.asarray(i_stage, float)
        self.c_stage = np.asarray(c_stage, complex)
        self.phi = complex(phi)
        self.cmod = float(cmod)
        self.v_plateau = float(v_plateau)
        self._check()

    def _check(self):
        if self.i_codes.shape != (CODES, self.v_mod.size) or self.i_bleed.shape != self.v_mod.shape:
            raise EnvelopeError(f"modulator table: {self.i_codes.shape} codes by points, "
                                f"{CODES} by {self.v_mod.size} expected")
        if self.v_mod.size < 3 or np.any(np.diff(self.v_mod) <= 0) or self.v_mod[0] > 0:
            raise EnvelopeError("modulator table: VMOD must rise from 0 V")
        if not self.cmod > 0:
            raise EnvelopeError(f"Cmod {self.cmod:.3g} F is not positive")
        if np.any(np.diff(self.v_stage) <= 0) or self.v_stage[0] <= 0:
            raise EnvelopeError("stage sweep: the supply points must rise from above 0 V")
        if np.any(np.diff(self.i_stage) <= 0) or self.i_stage[-1] <= 0:
            raise EnvelopeError("stage sweep: the stage's current does not rise with its supply: swapped sign?")
        if self.c_stage.shape != self.v_stage.shape:
            raise EnvelopeError("stage sweep: one output phasor a supply point is needed")
        if np.any(np.diff(np.abs(self.c_stage)) < 0) or abs(self.c_stage[-1]) <= abs(self.c_stage[0]):
            raise EnvelopeError("stage sweep: the Class-E output does not rise with the supply")
        if not 0 <= abs(self.phi) < 1:
            raise EnvelopeError(f"feedthrough {abs(self.phi):.3g} of the plateau is out of range")
        full = self.modulator(CODES - 1, self.v_mod)
        if full[0] <= 0:
            raise EnvelopeError("the modulator delivers no current at code 16: swapped sign?")

    # currents (A) and output against V

    def modulator(self, code, v):
        return np.interp(v, self.v_mod, self.i_codes[code])

    def stage_current(self, v):
        """I_stage, resistive (R_dc at the lowest point) from 0 V to the sweep's first point."""
        v = np.asarray(v, float)
        low = v * self.i_stage[0] / self.v_stage[0]
        return np.where(v < self.v_stage[0], low, np.interp(v, self.v_stage, self.i_stage))

    def r_dc(self, v):
        return np.asarray(v, float) / self.stage_current(v)

    def class_e(self, v):
        """c(V): 0 at 0 V, 1 at the plateau's supply."""
        v = np.asarray(v, float)
        vs = np.concatenate(([0.0], self.v_stage))
        cs = np.concatenate(([0.0], self.c_stage))
        return np.interp(v, vs, cs.real) + 1j * np.interp(v, vs, cs.imag)

    def output(self, v, running):
        return np.where(running, self.phi + (1 - self.phi) * self.class_e(v), 0.0)

    def rate(self, state, v):
        """dV/dt in a state: a code 0..16 with the gate running, or PARKED."""
        if state == PARKED:
            return self.modulator_bleed(v) / self.cmod
        return (self.modulator(state, v) - self.stage_current(v)) / self.cmod

    def modulator_bleed(self, v):
        return np.interp(v, self.v_mod, self.i_bleed)

    def settled(self, code):
        """VMOD where a code's current meets the stage's: the DC operating point."""
        v = self.v_mod
        net = self.modulator(code, v) - self.stage_current(v)
        k = np.nonzero((net[:-1] > 0) & (net[1:] <= 0))[0]
        if k.size == 0:
            return float(v[0] if net[0] <= 0 else v[-1])
        k = k[0]
        return float(v[k] + net[k] * (v[k + 1] - v[k]) / (net[k] - net[k + 1]))


# ---- VMOD in time

class Flow:
    """V(t) under dV/dt = f(V), f linear between the points of a grid and falling through zero once.

    Within an interval V moves exponentially, so the time to cross it is ln(f1 / f0) / slope and
    the solution is exact for the interpolated rate, however stiff: at code 16 Cmod charges through
    about 2 ohm (0.1 ns) while a ramp lasts microseconds. V tends to the stable point where f
    crosses zero; a grid end towards which f still points holds V once it is reached."""

    def __init__(self, grid, rate):
        grid, rate = np.asarray(grid, float), np.asarray(rate, float)
        rising = rate > 0
        if np.any(rising[1:] & ~rising[:-1]):
            raise EnvelopeError("the rate rises through zero: an unstable point")
        m = int(np.count_nonzero(rising))
        if 0 < m < grid.size:
            self.stable = grid[m - 1] + rate[m - 1] * (grid[m] - grid[m - 1]) / (rate[m - 1] - rate[m])
        else:
            self.stable = grid[-1] if m == grid.size else grid[0]
        self.up = self._side(grid[:m + 1], rate[:m + 1]) if m > 0 else None
        down = grid.size - m
        self.down = self._side(-grid[::-1][:down + 1], -rate[::-1][:down + 1]) if down > 0 else None

    @staticmethod
    def _side(x, g):
        """Arrival times at the nodes x (travel direction), rates g > 0 but perhaps the last."""
        dx = np.diff(x)
        slope = np.diff(g) / dx
        arrive = np.full(x.size, np.inf)
        arrive[0] = 0.0
        for j in range(x.size - 1):
            if g[j + 1] <= 0:
                break
            arrive[j + 1] = arrive[j] + _cross(g[j], slope[j], dx[j])
        return x, g, slope, arrive

    @staticmethod
    def _move(side, x0, t):
        x, g, slope, arrive = side
        j0 = int(np.clip(np.searchsorted(x, x0, "right") - 1, 0, x.size - 2))
        start = arrive[j0] + _cross(g[j0], slope[j0], x0 - x[j0])
        target = start + np.asarray(t, float)
        j = np.clip(np.searchsorted(arrive, target, "right") - 1, 0, x.size - 1)
        end = j == x.size - 1
        jj = np.minimum(j, x.size - 2)
        dt = target - arrive[jj]
        s = slope[jj]
        step = np.where(np.abs(s * dt) > 1e-12, np.expm1(s * dt) / np.where(s == 0, 1, s), dt) * g[jj]
        return np.where(end, x[-1], x[jj] + step)

    def at(self, v0, t):
        """V at the times t (s) after v0."""
        if v0 < self.stable and self.up is not None:
            return np.minimum(self._move(self.up, v0, t), self.stable)
        if v0 > self.stable and self.down is not None:
            return np.maximum(-self._move(self.down, -v0, t), self.stable)
        return np.full(np.shape(t), self.stable)


def _cross(g0, slope, dx):
    """Time to travel dx from where the rate is g0 > 0, the rate changing by slope a unit length."""
    x = slope * dx / g0
    return np.log1p(x) / slope if abs(x) > 1e-12 else dx / g0


class Trajectories:
    """The flow of every state over the modulator table's grid, sampled every h."""

    def __init__(self, stage, h):
        self.h = h
        grid = stage.v_mod
        self.flows = [Flow(grid, stage.rate(state, grid)) for state in range(CODES + 1)]

    def piece(self, state, v0, count):
        """VMOD at steps 1..count from v0."""
        return self.flows[state].at(v0, self.h * np.arange(1, count + 1))


def vmod_run(trajectories, code, parked, samples_per_clock):
    """VMOD at every sample of a run, samples_per_clock a clock, from 0 V in hold-off."""
    state = np.where(parked, PARKED, code)
    edges = np.concatenate(([0], np.nonzero(np.diff(state))[0] + 1, [state.size]))
    v = np.empty(state.size * samples_per_clock)
    v_now = 0.0
    for a, b in zip(edges[:-1], edges[1:]):
        piece = trajectories.piece(int(state[a]), v_now, (b - a) * samples_per_clock)
        # each sample holds VMOD at its start, so a piece begins with v_now
        v[a * samples_per_clock:b * samples_per_clock] = np.concatenate(([v_now], piece[:-1]))
        v_now = piece[-1]
    return v


def envelope(stage, trajectories, code, parked, samples_per_clock):
    """Complex output against the plateau's at every sample, and VMOD."""
    v = vmod_run(trajectories, code, parked, samples_per_clock)
    running = np.repeat(~np.asarray(parked, bool), samples_per_clock)
    return stage.output(v, running), v


# ---- spectra and ramp figures

def spectrum(a, fs):
    """Two-sided power density (1/Hz) of a complex envelope that starts and ends at 0, against the
    plateau's power, on offsets from the carrier (Hz): no window is needed."""
    a = np.asarray(a, complex)
    if a.size < 16:
        raise EnvelopeError("fewer than 16 samples")
    edge = max(abs(a[0]), abs(a[-1]))
    if edge > 1e-6:
        raise EnvelopeError(f"the envelope must start and end at 0 (ends at {edge:.3g})")
    f = np.fft.fftshift(np.fft.fftfreq(a.size, 1.0 / fs))
    p = np.abs(np.fft.fftshift(np.fft.fft(a))) ** 2 / (fs * a.size)
    return f, p


def occupied_bandwidth(f, p, share=0.99):
    """Width of the band that holds share of the power, (1 - share) / 2 left out at each side."""
    cum = np.cumsum(p)
    cum = cum / cum[-1]
    out = (1 - share) / 2
    return float(np.interp(1 - out, cum, f) - np.interp(out, cum, f))


def in_band(f, p, rbw):
    """Power in a band of rbw centred on each offset, by a running sum."""
    df = f[1] - f[0]
    half = max(int(round(rbw / df / 2)), 0)
    cum = np.concatenate(([0.0], np.cumsum(p) * df))
    k = np.arange(f.size)
    return cum[np.minimum(k + half + 1, f.size)] - cum[np.maximum(k - half, 0)]


def level_bandwidth(f, p, level_db, rbw):
    """Width between the outermost offsets where the power in rbw reaches level_db against the
    plateau's power."""
    pb = in_band(f, p, rbw)
    above = np.nonzero(pb >= 10 ** (level_db / 10))[0]
    if above.size == 0:
        return 0.0
    return float(f[above[-1]] - f[above[0]])


def channel_power(f, p, lo, hi):
    sel = (f >= lo) & (f < hi)
    return float(np.sum(p[sel]) * (f[1] - f[0]))


def adjacent_power_db(f, p, spacing, width):
    """The larger of the two channels at +-spacing against the centre channel, in dB."""
    centre = channel_power(f, p, -width / 2, width / 2)
    side = max(channel_power(f, p, spacing - width / 2, spacing + width / 2),
               channel_power(f, p, -spacing - width / 2, -spacing + width / 2))
    if centre <= 0:
        raise EnvelopeError("no power in the centre channel")
    return 10 * np.log10(max(side, 1e-30) / centre)


def passage(t, y, level, rising):
    """Interpolated times at which y passes level upwards (or downwards)."""
    y0, y1 = y[:-1], y[1:]
    k = np.nonzero((y0 < level) & (y1 >= level))[0] if rising else np.nonzero((y0 > level) & (y1 <= level))[0]
    return t[k] + (level - y0[k]) * (t[k + 1] - t[k]) / (y1[k] - y0[k])


def ramp_times(t, amplitude, plateau):
    """10-90 % rise (first upward passages) and 90-10 % fall (last downward ones) against plateau."""
    lo, hi = 0.1 * plateau, 0.9 * plateau
    found = [passage(t, amplitude, lo, True), passage(t, amplitude, hi, True),
             passage(t, amplitude, hi, False), passage(t, amplitude, lo, False)]
    if any(x.size == 0 for x in found):
        raise EnvelopeError("the envelope does not rise and fall through 10 % and 90 % of the plateau")
    return found[1][0] - found[0][0], found[3][-1] - found[2][-1]
