#!/usr/bin/env python3
"""Loop coefficients of selaaf, derived from the chosen NTF.

The loop (An Anti-Aliasing Filter inspired by Continuous-Time Delta-Sigma Modulation,
Section III):  u1' = a1/Ts (x - y),  u2' = a2/Ts (u1 - y),  y[n] = u2(nTs) held for one
period (a zero-order hold), so H(s) = a2/(sTs) + a1 a2/(sTs)^2 and, for a plain ZOH,

    NTF(z) = (z - 1)^2 / (z^2 + b1 z + b0),  a1 a2 = 1 + b1 + b0,  a2 = (3 + b1 - b0) / 2.

The first relation is the unity-DC-gain condition (paper, eq. 23). This script:
  1. takes the NTF poles, derives a1 and a2, prints R and C for the integrators;
  2. discretises the loop exactly (states u1, u2 and the held y) for an RC scale from
     0.75 to 1.3 and an excess hold delay td up to 5% of Ts, and shows it stable with
     its peak |NTF|;
  3. computes F_AA(f), the held-sample response to a tone at f (paper, eq. 18), its
     minimum aliasing suppression over k*fs +- fB, k = 1..10 (eq. 20, 25) and the
     in-band alias power against a second-order Butterworth (eq. 28);
  4. with --plot FILE, writes the response plot used in the datasheet.

Usage: python3 design/coeffs.py [--plot doc/plots/response.png]
"""
import argparse
import sys

import numpy as np
from scipy.linalg import expm

FS_HZ = 2.56e6                  # sampling clock
TS_S = 1.0 / FS_HZ
OSR = 64
FB_HZ = FS_HZ / (2 * OSR)       # 20 kHz band edge
POLES = (0.55, 0.55)            # NTF poles: |z| 0.5..0.6, not at zero (architecture, Coefficients)
R_OHM = 200e3                   # loop resistors, rppd
R_SOURCE_OHM = 1e3              # the instrumentation amplifier's source resistance per side
RC_SCALES = np.round(np.arange(0.75, 1.3001, 0.05), 3)
TD_FRACTIONS = (0.0, 0.025, 0.05)  # excess hold delay, fraction of Ts
K_ALIAS = range(1, 11)


def ntf_denominator(poles):
    """b1, b0 of z^2 + b1 z + b0 with the given poles."""
    _, b1, b0 = np.real(np.poly(poles))
    return b1, b0


def coefficients(poles):
    """a1, a2 from the NTF poles (unity DC gain and the ZOH loop's NTF)."""
    b1, b0 = ntf_denominator(poles)
    k1 = 1 + b1 + b0
    a2 = (3 + b1 - b0) / 2
    return k1 / a2, a2


def continuous_matrices(a1, a2, rc_scale):
    """State u = [u1, u2]: u' = A u + B_y y + B_x x."""
    g1, g2 = a1 / (TS_S * rc_scale), a2 / (TS_S * rc_scale)
    A = np.array([[0.0, 0.0], [g2, 0.0]])
    B_y = np.array([-g1, -g2])
    B_x = np.array([g1, 0.0])
    return A, B_y, B_x


def held_input_step(A, B, t0, t1):
    """Integral of expm(A (Ts - tau)) B over tau in [t0, t1], for a constant input held there."""
    n = A.shape[0]
    M = np.zeros((n + 1, n + 1))
    M[:n, :n] = A
    M[:n, n] = B
    E = expm(M * (t1 - t0))
    return expm(A * (TS_S - t1)) @ E[:n, n]


def loop_matrix(a1, a2, rc_scale, td_s):
    """Closed loop over one period. State s = [u1, u2, y_prev] sampled at nTs, where
    y[n] = u2[n] becomes the feedback td after the sample; before that y[n-1] still acts."""
    A, B_y, _ = continuous_matrices(a1, a2, rc_scale)
    Phi = expm(A * TS_S)
    G_old = held_input_step(A, B_y, 0.0, td_s)      # y[n-1] over [0, td)
    G_new = held_input_step(A, B_y, td_s, TS_S)     # y[n] over [td, Ts)
    C = np.array([0.0, 1.0])
    M = np.zeros((3, 3))
    M[:2, :2] = Phi + np.outer(G_new, C)
    M[:2, 2] = G_old
    M[2, :2] = C
    return M


def response(a1, a2, rc_scale, td_s, f_hz):
    """F_AA(f): held-sample phasor for a unit input tone at f (its alias lands at f mod fs)."""
    A, _, B_x = continuous_matrices(a1, a2, rc_scale)
    M = loop_matrix(a1, a2, rc_scale, td_s)
    out = np.empty(len(f_hz), dtype=complex)
    for i, f in enumerate(f_hz):
        w = 2j * np.pi * f
        # input over one period: integral of expm(A (Ts - tau)) B_x exp(w tau) d tau
        N = np.zeros((3, 3), dtype=complex)
        N[:2, :2] = A
        N[:2, 2] = B_x
        N[2, 2] = w
        drive = expm(N * TS_S)[:2, 2]
        z = np.exp(w * TS_S)
        state = np.linalg.solve(z * np.eye(3) - M, np.concatenate([drive, [0.0]]))
        out[i] = state[1]       # y[n] = u2[n]
    return out


def ntf_peak(M):
    """Peak |NTF| on the unit circle: error injected at the sampler to y."""
    z = np.exp(2j * np.pi * np.linspace(0, 0.5, 2001))
    # An error e added to the sample: y = u2 + e. Its transfer is 1/(1 + L) with L from the
    # loop matrix; computed as the ratio of the closed-loop and open-loop characteristic polynomials.
    cl = np.poly(np.linalg.eigvals(M))
    ol = np.poly([1.0, 1.0, 0.0])
    return np.max(np.abs(np.polyval(ol, z) / np.polyval(cl, z)))


def band_edges():
    return [(k * FS_HZ - FB_HZ, k * FS_HZ + FB_HZ) for k in K_ALIAS]


def min_suppression_db(a1, a2, rc_scale, td_s):
    f = np.concatenate([np.linspace(lo, hi, 41) for lo, hi in band_edges()])
    return -20 * np.log10(np.max(np.abs(response(a1, a2, rc_scale, td_s, f))))


def alias_power(mag2_of_f):
    """Eq. 28 over k = 1..10: (1/fB) sum of the integral of |F|^2 over k*fs +- fB."""
    total = 0.0
    for lo, hi in band_edges():
        f = np.linspace(lo, hi, 801)
        total += np.trapezoid(mag2_of_f(f), f)
    return total / FB_HZ


def butterworth2_mag2(f_hz):
    return 1.0 / (1.0 + (f_hz / FB_HZ) ** 4)


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("--plot", help="write the response plot (PNG) here")
    args = parser.parse_args()

    a1, a2 = coefficients(POLES)
    b1, b0 = ntf_denominator(POLES)
    print(f"NTF poles = {POLES}, b1 = {b1:.4f}, b0 = {b0:.4f}")
    print(f"a1 = {a1:.5f}")
    print(f"a2 = {a2:.5f}")
    c1 = TS_S / (a1 * R_OHM)
    c2 = TS_S / (a2 * R_OHM)
    print(f"R = {R_OHM/1e3:.0f} kohm per side (Rfb1, R2, Rfb2); Rin1 = {(R_OHM - R_SOURCE_OHM)/1e3:.0f} kohm "
          f"(+ the 1 kohm source = Rfb1)")
    print(f"C1 = {c1*1e12:.3f} pF per side, C2 = {c2*1e12:.3f} pF per side")

    worst_pole, worst_peak, unstable = 0.0, 0.0, []
    print("\nrc_scale  td/Ts  max|pole|  peak|NTF|  min_supp_dB")
    for scale in RC_SCALES:
        for frac in TD_FRACTIONS:
            M = loop_matrix(a1, a2, scale, frac * TS_S)
            pole = np.max(np.abs(np.linalg.eigvals(M)))
            peak = ntf_peak(M)
            supp = min_suppression_db(a1, a2, scale, frac * TS_S)
            worst_pole, worst_peak = max(worst_pole, pole), max(worst_peak, peak)
            if pole >= 1:
                unstable.append((scale, frac))
            print(f"{scale:8.2f}  {frac:5.3f}  {pole:9.3f}  {peak:9.3f}  {supp:11.2f}")

    nominal = response(a1, a2, 1.0, 0.0, np.array([1e3, 10e3, 20e3]))
    supp = min_suppression_db(a1, a2, 1.0, 0.0)
    p_sel = alias_power(lambda f: np.abs(response(a1, a2, 1.0, 0.0, f)) ** 2)
    p_bw = alias_power(butterworth2_mag2)
    print(f"\nworst |pole| = {worst_pole:.3f}, worst peak |NTF| = {worst_peak:.3f}")
    print(f"gain at 1 kHz = {20*np.log10(abs(nominal[0])):.4f} dB, at 10 kHz = {20*np.log10(abs(nominal[1])):.4f} dB, "
          f"at 20 kHz = {20*np.log10(abs(nominal[2])):.4f} dB")
    print(f"min_suppression_db = {supp:.2f}  ((2 OSR)^2 bound {20*np.log10((2*OSR)**2):.2f} dB)")
    print(f"alias_power_margin_db = {10*np.log10(p_bw/p_sel):.2f}  (Butterworth-2 over selaaf, k = 1..10)")

    if args.plot:
        plot(a1, a2, args.plot)
    if unstable:
        print(f"error: unstable at {unstable}", file=sys.stderr)
        return 1
    return 0


def plot(a1, a2, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    f = np.logspace(2, np.log10(12 * FS_HZ), 3000)
    fig, ax = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for scale in (0.75, 1.0, 1.3):
        mag = np.abs(response(a1, a2, scale, 0.05 * TS_S if scale != 1.0 else 0.0, f))
        ax.semilogx(f, 20 * np.log10(np.maximum(mag, 1e-12)), lw=0.8,
                    label=f"F_AA, RC x{scale}" + (", td 5% Ts" if scale != 1.0 else ""))
    ax.semilogx(f, 10 * np.log10(butterworth2_mag2(f)), "k--", lw=0.8, label="Butterworth-2, 20 kHz")
    for lo, hi in band_edges():
        ax.axvspan(lo, hi, color="r", alpha=0.15, lw=0)
    ax.set_ylim(-160, 5)
    ax.set_xlabel("input frequency (Hz)")
    ax.set_ylabel("held-sample gain (dB)")
    ax.set_title("selaaf loop response (model, design/coeffs.py)", fontsize=9)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7, loc="lower left")
    fig.tight_layout()
    fig.savefig(path)
    print(f"wrote {path}")


if __name__ == "__main__":
    sys.exit(main())
