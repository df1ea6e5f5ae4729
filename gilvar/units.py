GRID_NM = 5
NM_PER_UM = 1000


def to_nm(value_um):
    """Microns to integer nanometres, refusing values off the 5 nm grid."""
    nm = round(value_um * NM_PER_UM)
    if abs(nm - value_um * NM_PER_UM) > 1e-6 or nm % GRID_NM:
        raise ValueError(f"{value_um} um is off the {GRID_NM} nm grid")
    return nm


def snap(value_nm):
    return GRID_NM * round(value_nm / GRID_NM)


def spice_um(value_um):
    """0.9 -> '0.9u' for an instance line."""
    return f"{value_um:g}u"
