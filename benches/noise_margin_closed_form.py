"""Noise margin over swing against the gain at the crossing, for the series-voltage method.

The differential transfer of a pair, normalised to the swing, is y = f(x) with slope A at the
crossing and y = 1 at full steering. A stored state survives a series source v while v stays
below the largest f(x) - x, reached where f'(x) = 1, so NM/ΔV is that largest value.
The square law (MCML Circuit Design Techniques, Appendix B.1) gives f = 2u·sqrt(1 - u²) with
u = A·x/2, and weak inversion gives f = tanh(A·x).
"""

import math
import sys

THRESHOLD = 0.4


def checked(gain):
    gain = float(gain)
    if not math.isfinite(gain) or gain <= 1:
        raise ValueError(f"gain {gain}: a pair fed back on itself stores no state at a gain of 1 or less")
    return gain


def square_law(gain):
    gain = checked(gain)
    a2 = gain * gain
    s = math.sqrt(8 * a2 + 1)
    return math.sqrt(4 * a2 - 1 - s) * (math.sqrt(4 * a2 + 1 + s) - 2 * math.sqrt(2)) / (4 * a2)


def weak_inversion(gain):
    gain = checked(gain)
    return math.sqrt(1 - 1 / gain) - math.log(math.sqrt(gain) + math.sqrt(gain - 1)) / gain


# Section 3.4, equation 3.7, the thesis's approximation of A.5
def large_gain(gain):
    return 1 - math.sqrt(2) / checked(gain)


# Appendix A.4, equation A.5, exactly as our reference text reads
def as_extracted(gain):
    gain = checked(gain)
    s = math.sqrt(8 * gain + 1)
    return (math.sqrt(4 * gain**2 - 1 - s) / (gain**2 * math.sqrt(2))
            * math.sqrt(4 * gain**2 + 1 + s) / (2 * math.sqrt(2) - 1))


def gain_for(ratio, model=square_law):
    """Gain at which model(gain) equals ratio, by bisection; both models rise with gain."""
    ratio = float(ratio)
    if not 0 < ratio < 1:
        raise ValueError(f"ratio {ratio}: NM/ΔV lies between 0 and 1")
    low, high = 1.0 + 1e-12, 1e6
    for _ in range(200):
        middle = (low + high) / 2
        if model(middle) < ratio:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def main(arguments):
    gains = [float(argument) for argument in arguments] or [1.5, 2.0, 2.12, 2.4, 3.0, 4.0, 6.0, 10.0]
    print(f"{'A_v':>8} {'square law':>11} {'weak inv.':>10} {'eq. 3.7':>8} {'A.5 as read':>12}")
    for gain in gains:
        print(f"{gain:8.4f} {square_law(gain):11.4f} {weak_inversion(gain):10.4f} "
              f"{large_gain(gain):8.4f} {as_extracted(gain):12.4f}")
    print(f"gain for NM = {THRESHOLD}·ΔV: square law {gain_for(THRESHOLD):.4f}, "
          f"weak inversion {gain_for(THRESHOLD, weak_inversion):.4f}, "
          f"eq. 3.7 {gain_for(THRESHOLD, large_gain):.4f}")


if __name__ == "__main__":
    main(sys.argv[1:])
