import argparse
import sys

import numpy as np

from model import biquad, params
from model.params import ParameterError

# The full-chain decks that start from an operating point hold the logic in reset through it, so
# the biquad takes one sample of the empty DAC node (all units on their dump) before the first
# code arrives. Each precharge is the state one update before the stream's steady state.
PATTERNS = {
    "ripple": (4, 5),             # the first code sampled is 4, so the state before it follows a 5
    "psrr": (4,),
}
ZERO_SAMPLES = 1
SETTLE_CYCLES = 4000


def steady_state(net, pattern, unit_v):
    """State after the last update of a repeating pattern of levels, once the loop has settled."""
    state = biquad.dc_state(net, np.mean(pattern) * unit_v)
    for _ in range(SETTLE_CYCLES):
        for level in pattern:
            state = net.matrix @ state + net.input * (level * unit_v - net.vcm_v) + net.constant
    return state


def precharge(net, pattern, unit_v, zero_samples=ZERO_SAMPLES):
    """States (y1, y2) about VCM that reach the steady state after zero_samples of an empty DAC node."""
    state = steady_state(net, pattern, unit_v)
    inverse = np.linalg.inv(net.matrix)
    for _ in range(zero_samples):
        state = inverse @ (state - net.input * (0.0 - net.vcm_v) - net.constant)
    return state


def coefficients(parameters, pattern):
    """OUT1, OUT2 and VSET as offset plus slope in the DAC volts of one unit: node = b + a * unit_v."""
    net = biquad.network(parameters)
    at = {unit_v: (precharge(net, pattern, unit_v), steady_state(net, pattern, unit_v)) for unit_v in (0.0, 1.0)}
    lines = {}
    # The decks open in PH1, where OUT1 floats with CC on it and holds its share of the state.
    kept = biquad.share(parameters)
    for name, pick in (("out1", lambda s: kept * s[0][0]), ("out2", lambda s: s[0][1]), ("vset", lambda s: s[1][1])):
        offset = net.vcm_v + pick(at[0.0])
        lines[name] = (offset, net.vcm_v + pick(at[1.0]) - offset)
    return lines


def ic_lines(parameters, bench):
    found = coefficients(parameters, PATTERNS[bench])
    nodes = {"out1": "xdut.xbq.out1", "out2": "xdut.xbq.out2", "vset": "VSET"}
    terms = [f"v({nodes[name]})={{{offset:.6f}{slope:+.6f}*unit_v}}" for name, (offset, slope) in found.items()]
    return ".ic " + " ".join(terms) + "\n+ v(xdut.xbq.sum1)=0.6 v(xdut.xbq.sum2)=0.6"


def main(arguments):
    parser = argparse.ArgumentParser(description="precharge lines of the ripple and psrr decks from the model")
    parser.add_argument("parameters", help="parameters.json of a model_biquad run at tt")
    options = parser.parse_args(arguments)
    try:
        parameters = params.load_file(options.parameters)
    except ParameterError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for bench in PATTERNS:
        print(f"* {bench}\n{ic_lines(parameters, bench)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
