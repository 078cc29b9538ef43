import math

import numpy as np

from model.loop import Curve, Cycle, Loop, curve


class QuickCurve(Curve):
    """A band curve that clips with np.maximum and np.minimum.

    They give the same values as np.clip, whose wrapper costs more than the arithmetic on the few
    points that one step of the model evaluates.
    """

    def _segments(self, v):
        v = np.minimum(np.maximum(np.asarray(v, dtype=float), self.low), self.high)
        index = np.minimum(np.maximum(np.searchsorted(self.voltages, v, side="right") - 1, 0), self.voltages.size - 2)
        width = self.voltages[index + 1] - self.voltages[index]
        return index, width, (v - self.voltages[index]) / width


class OpenLoop(Loop):
    """The loop model with a short path for the periods in which the pump is off.

    With cp_en low no pump current reaches the filter whatever the phase detector does, so vctrl
    follows the filter and the hold switch alone. Those periods are integrated in a few substeps and
    the divider edges are found on the accumulated count, which is many times faster than the
    edge-by-edge step. The phase detector comes back idle when the pump is enabled again.
    """

    OPEN_SUBSTEPS = 8
    drift = 0.0    # relative frequency offset of every band, for drift cases
    _open_key = None

    def band_curve(self):
        if self.band not in self.curves:
            fitted = curve(self.params, self.band)
            self.curves[self.band] = QuickCurve(fitted.voltages, fitted.freqs)
        return self.curves[self.band]

    def frequency_at(self, vctrl):
        frequency = super().frequency_at(vctrl)
        return frequency * (1 + self.drift) if self.drift else frequency

    def steps(self, count):
        if self.cp_en:
            return [self.step() for _ in range(count)]
        return self._open_steps(count)

    def _open_steps(self, count):
        p = self.params
        start = self.time
        width = self.period / self.OPEN_SUBSTEPS
        current = self.pump_current()

        # FILTER AND DIVIDER COUNT
        # Held at rest the filter state repeats bit for bit from one call to the next, so the last
        # call's states and frequencies are reused while nothing that sets them has changed.
        substeps = count * self.OPEN_SUBSTEPS
        key = (self.state.tobytes(), current, self.hold, count, self.band, self.temp, self.drift, id(self.params))
        if key != self._open_key:
            middles = (np.arange(substeps) + 0.5) * width
            ends = (np.arange(count) + 1) * self.period
            # Each period's mean frequency on the model's own quadrature, so that a record reads alike
            # from either path.
            fine = self.period / self.SUBSTEPS
            starts = np.arange(count * self.SUBSTEPS) * fine
            nodes = (starts[:, None] + 0.5 * fine * (1 + self.NODES[None, :])).ravel()
            states = self.filter.states(self.state, current, self.hold, np.concatenate([middles, ends, nodes]))
            freqs = self.frequency_at(states[:, 2])
            quadrature = freqs[substeps + count:].reshape(count, self.SUBSTEPS, 3) @ self.WEIGHTS
            means = (quadrature.sum(axis=1) * 0.5 * fine).tolist()
            states = states[:substeps + count]
            self._open_key = key
            self._open_result = states, freqs, (freqs[:substeps] * width).tolist(), means
        states, freqs, counts, means = self._open_result
        alive = [self.oscillating(start + k * self.period) for k in range(count + 1)]
        if any(alive[:count]):
            position = self.count
            for index, cycles in enumerate(counts):
                if not alive[index // self.OPEN_SUBSTEPS]:
                    continue
                following = position + cycles
                while following >= self.ratio:
                    hit = start + (index + (self.ratio - position) / cycles) * width
                    self.pending_fb.append(hit + p.divider_delay)
                    position -= self.ratio
                    following -= self.ratio
                position = following
            self.count = position
        run = [cycles if alive[k] else 0.0 for k, cycles in enumerate(means)]
        self.cycles_run += sum(run)
        self._settle_state(states[-1].copy())

        # PHASE DETECTOR IDLE
        self.up = self.dn = self.source_up = self.source_dn = False
        self.source_start = self.reset_at = math.inf

        # ONE RECORD A PERIOD
        records = []
        for k in range(count):
            end = start + (k + 1) * self.period
            t_ref = self.cycle * self.period + self.reference_shift if self.reference else math.nan
            fb_edges = [edge for edge in self.pending_fb if edge < end]
            self.pending_fb = [edge for edge in self.pending_fb if edge >= end]
            self.cycle += 1
            vctrl = float(states[substeps + k, 2])
            t_fb, error = math.nan, math.nan
            if self.reference and fb_edges:
                t_fb = min(fb_edges, key=lambda edge: abs(edge - t_ref))
                error = 360.0 * (t_fb - t_ref) / self.period
                far = abs(t_fb - t_ref) > p.far_width
            elif self.reference:
                far = True
            else:
                far = bool(fb_edges)
                t_fb = fb_edges[0] if fb_edges else math.nan
            records.append(Cycle(
                t_ref=t_ref, t_fb=t_fb, fb_edges=fb_edges, phase_error=error, vctrl=vctrl,
                up_time=0.0, dn_time=0.0, frequency=run[k] / self.period if alive[k + 1] else 0.0,
                far=far, vc_lo=vctrl < p.window[0], vc_hi=vctrl > p.window[1], amp_hi=self.amp_hi()))
        self.time = start + count * self.period
        return records
