import math


def branch_figures(slew, quiet, vdd=0.7, c=1.0, resistance=10e3, branch=0.5):
    # c1, c2 and c3 in fF and the half-time and quiet time in ps of a capacitor with one RC branch under the
    # ideal ramp of a 10 to 90% slew, by hand
    ramp, tau, share = slew / 0.8, resistance * branch * 1e-3, 0.5

    def follows(t):
        return vdd / ramp * (t - tau * (1.0 - math.exp(-t / tau)))

    q1 = c * share * vdd + branch * follows(share * ramp)
    q2 = c * (1 - share) * vdd + branch * (follows(ramp) - follows(share * ramp))
    q3 = branch * (vdd - follows(ramp)) * (1.0 - math.exp(-quiet / tau))
    half = tau * math.log(2.0 / (1.0 + math.exp(-quiet / tau)))
    # the current peaks at the ramp's end, and the branch's alone then decays to 1% of that peak
    tail = (vdd - follows(ramp)) / (resistance * 1e-3)
    peak = c * vdd / ramp + tail
    return {"c1": q1 / (share * vdd), "c2": q2 / ((1 - share) * vdd), "c3": q3 / vdd, "half": half,
            "quiet": tau * math.log(tail / (0.01 * peak))}
