# ----------------------------------------------------------------------------
# constants.py    loop constants shared by the model and benches
# ----------------------------------------------------------------------------

# ----------------------------------------------------------------------------
# Frequency plan
# ----------------------------------------------------------------------------

N_DIVIDE = 16
REFERENCE_RANGE = (244e6, 256e6)
REFERENCE_STEP = 0.25e6

# Lock rows run at the hardest end of the range for each corner.
LOCK_REFERENCE = {
    "tt": 250e6,
    "ss": 256e6,
    "ff": 244e6,
}

# ----------------------------------------------------------------------------
# Pump DAC, I = I0 + code*Iu
# ----------------------------------------------------------------------------

PUMP_BASE = 165e-6
PUMP_UNIT = 18.3e-6
PUMP_CODES = 16

# Trim from frequency alone, as the first transistor loop used it
PUMP_NOMINAL = 275e-6
PUMP_NOMINAL_FREQUENCY = 4.0e9


def lock_reference(corner):
    """Reference of the lock rows at a corner; an unknown corner is an error."""
    try:
        return LOCK_REFERENCE[corner]
    except KeyError:
        raise ValueError(f"no lock reference for corner {corner!r}") from None


# ----------------------------------------------------------------------------
# Pump trim from the gain counts
# ----------------------------------------------------------------------------

GAIN_WINDOW = 1024          # logic cycles of each long count of the bracketing pair
GAIN_LEVELS = (0, 3)        # precharge levels counted for the gain

# The two gain counts run twice the long window, because one LSB in the
# count difference is 1.5 % of the gain at the fast corner's codes, which
# take the fewest DAC units.
TRIM_WINDOW = 2048          # logic cycles of each of the two gain counts
TRIM_BASE = 9               # I0/Iu

# TRIM_P sets Icp*Kvco.  On the measured figures it puts code 8 at its centre
# at tt near 4.9 MHz, the centre of the bandwidth rows, and tests/test_trim.py
# derives it again from the typical corner's measurements.
TRIM_P = 2060000

# ----------------------------------------------------------------------------
# Anchor renewal
# ----------------------------------------------------------------------------

# A renewal folds in any drift that a lock can hold, so its check refuses only
# a count further from the anchor than this, plus two LSB of the count.  A
# unit step is 0.48 of a band at its smallest (ff, 1.89 V), which turns the
# drift into the most codes.
LOCK_DRIFT_BAND = 0.85
UNIT_STEP_BAND_MIN = 0.48
RENEW_SLACK_LSB = 2
