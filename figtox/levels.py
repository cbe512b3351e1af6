def level(volts, vdd):
    """1 or 0 within 10% of a rail, None between."""
    if volts >= 0.9 * vdd:
        return 1
    if volts <= 0.1 * vdd:
        return 0
    return None
