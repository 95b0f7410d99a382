# =============================================================================
# channels.py: model channels of known parameters for the tests
# =============================================================================

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from model import channel as model  # noqa: E402


def quiet(**changes):
    """A channel at 25 C, where Rf has no temperature correction, with
    every noise source but the ones given made negligible, and Cinj too
    small to count unless given."""
    values = dict(temperature_c=25.0, rf=5e6, rf_sheet=2000.0, cf=0.2e-12, r_low=555.6e3, c_pip=0.3e-12,
                  c_low=1e-12, a1_white=1e-15, a1_corner=0.0, a1_unity=20e6, a1_c_noise=0.0,
                  a2_gain=1.0, a2_pole=2e6, a2_white=1e-15, a2_corner=0.0,
                  r3a=400e3, r3f=400e3, r3b=250e3, lag_zero=12e-6, lag_step=0.6e-6,
                  lag_zero_short=0.15e-6, lag_step_short=0.3e-6,
                  opamp_white=1e-15, opamp_corner=0.0, a4_gain=1.0, a4_pole=2e6,
                  leak_w=0.2, a5_pole=2e6,
                  cinj=1e-18, cfast_k=2.0, a6_pole=100e6, a6_white=1e-15, a6_corner=0.0)
    values.update(changes)
    return model.Channel(**values)
