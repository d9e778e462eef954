"""Static equations of the folding chain, for budget checks (not the real-number model)."""
import numpy as np

FS = 0.4          # V, full scale at x
LSB = FS / 32     # 12.5 mV


class Chain:
    """Stage k maps u_k to u(k+1) = a_k |u_k - f_k| - 1 + e_k, in units of V_R at a stage input
    (400 mV at x), and comparator k decides the sign of u_k + c_k. gains, folds, outs and comps
    give a_k, f_k, e_k and c_k."""

    def __init__(self, gains=(2, 2, 2, 2, 2), folds=(0, 0, 0, 0, 0), outs=(0, 0, 0, 0, 0),
                 comps=(0, 0, 0, 0, 0, 0)):
        self.a = np.array(gains, float)
        self.f = np.array(folds, float)
        self.e = np.array(outs, float)
        self.c = np.array(comps, float)
        self.trim = np.zeros(6)        # added at stage k's input (k = 2, 3); index = stage number

    def residues(self, x):
        """u1..u6 for inputs x (V), as an array of shape (6, len(x))."""
        u = [np.asarray(x, float) / FS]
        for k in range(5):
            uin = u[-1] + (self.trim[k + 1] if k >= 1 else 0)
            u[-1] = uin
            u.append(self.a[k] * np.abs(uin - self.f[k]) - 1 + self.e[k])
        return np.array(u)

    def gray(self, x):
        u = self.residues(x) + self.c[:, None]
        bits = np.empty_like(u, dtype=int)
        bits[0] = u[0] > 0
        bits[1:] = u[1:] < 0
        return bits

    def codes(self, x):
        g = self.gray(x)
        b = np.empty_like(g)
        b[0] = g[0]
        for i in range(1, 6):
            b[i] = b[i - 1] ^ g[i]
        return sum(b[i] << (5 - i) for i in range(6))

    def calibrate(self):
        """Trims 2 and 3 zero the pre-fold of stages 2 and 3 at +200 and +100 mV, as the
        calibration does on the pre-fold nodes, where comparator offsets are not seen."""
        for k, level in ((2, 0.2), (3, 0.1)):
            self.trim[k] = 0.0
            u = self.residues(np.array([level]))[k - 1, 0]   # stage k's input with trim 0
            self.trim[k] = self.f[k - 1] - u                   # its pre-fold then sits at the fold
        return self

    def thresholds(self, n=800001):
        """Input (V) of every code transition over the full scale, by a fine sweep."""
        x = np.linspace(-FS, FS, n)
        c = self.codes(x)
        idx = np.nonzero(np.diff(c))[0]
        return x[idx] + 0.5 * (x[1] - x[0]), c

    def dnl(self, n=800001):
        """DNL (LSB) of codes 1..62 from the transitions; raises where a code is missing."""
        t, c = self.thresholds(n)
        if len(set(c.tolist())) != 64:
            raise ValueError(f"{64 - len(set(c.tolist()))} missing codes")
        return np.diff(t) / LSB - 1
