"""Design constants shared by the benches, the measurements and the model."""

ELECTRON = 1.602176634e-19
NODE_CAP = 12e-15
THRESHOLDS_E = (673, 1172, 2040, 3553, 6186, 10771, 18754)
VREF = 1.10
ROW_NS = 250.0
CLOCK_NS = 15.625


def bin_of(charge_e, thresholds=THRESHOLDS_E):
    """Bin a charge falls in: the number of thresholds below it."""
    if charge_e < 0:
        raise ValueError(f"negative charge {charge_e}")
    return sum(1 for threshold in thresholds if charge_e > threshold)
