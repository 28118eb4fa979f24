"""Codes that every bench uses where the logic does not train them."""

# boost default of each rate, the code with the widest worst-corner model eye at 1e-12
# (make boost-sweep, doc/boost_sweep.rst, run on 2026-12-21 at 2, 1 and 2.5 Gb/s); lp_mode forces
# code 0.
BOOST_DEFAULT = {2e9: 0, 1e9: 0, 2.5e9: 0}

# mid codes, 15/16 and 7/8 straddle zero
CTLE_OFFSET_MID = 16
TRIM_MID = 8

# words of decisions that the offset loop counts at each code
DECISION_WORDS = 4

# settle wait after data_bias_en rises, in 8 ns words (256 ns)
SETTLE_WAIT_WORDS = 32

# each locked corner's own temperature (C), as signoff/snapwakerx.limits.toml gives it
CORNER_TEMPERATURE = {"tt": 25.0, "ss": 125.0, "ff": -40.0}
