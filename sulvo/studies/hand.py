# ==========================================================================
# hand.py  hand estimate of the ring frequency
# ==========================================================================
# Equations (1) to (3) of "Design of Parasitic and Process-Variation Aware
# Nano-CMOS RF Circuits: A VCO Case Study", section III.A. Arguments are in
# SI units.

EPS0 = 8.8541878128e-12  # F/m


def oxide_capacitance(eps_ox, tox):
    """Cox in F/m2 for a relative permittivity and a thickness in m."""
    return eps_ox * EPS0 / tox


def kit_oxide_capacitance(kit):
    """Cox in F/m2 from the kit's models.eps_ox and models.tox_nm."""
    return oxide_capacitance(float(kit.models["eps_ox"]), float(kit.models["tox_nm"]) * 1e-9)


def total_capacitance(cox, wp, lp, wn, ln):
    """Equation (1): C_TOT in F on the drain of one inverter."""
    return 2.5 * cox * (wp * lp + wn * ln)


def charge_time(c_tot, vdd, i_d):
    """Equation (2): T in s to charge and discharge one stage."""
    return c_tot * vdd / i_d


def frequency(i_d, stages, c_tot, vdd):
    """Equation (3): f0 in Hz of a ring of N stages."""
    return 1.0 / (stages * charge_time(c_tot, vdd, i_d))


def current_for(f0, stages, c_tot, vdd):
    """Equation (3) solved for I_D in A."""
    return f0 * stages * c_tot * vdd
