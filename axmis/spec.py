"""Bounds and counts of the specification"""

# Bound on a prediction against Monte Carlo: sigma_ID, area laws and sigma_Qcrit
BOUND = 0.2

# Shift of one transistor's delvto in the attribution decks, in kit sigmas of its size
ATTRIBUTION_SIGMAS = 2.0

# Samples of signoff's own Monte Carlo, as signoff/axmis.limits.toml asks them
DEVICE_SAMPLES = 1000
STRIKE_SAMPLES = 300
