import math

import numpy
from scipy.integrate import solve_ivp
from scipy.stats import norm

SOLVER = dict(method='LSODA', rtol=1e-6, atol=1e-7)
LN10 = math.log(10)


class ModelError(Exception):
    pass


# CELL PATH
# BL -> access device -> cell node -> fuse R -> SL -> SL pull-down -> VSS. For a current I the
# pull-down sets V_SL, the fuse adds I R, and the access device must carry I from V_BL to
# V_node. The access current falls as I rises, so bisection on I converges.
def cell_current(tables, r_ohms, v_bl, steps=40):
    v_bl = numpy.atleast_1d(numpy.asarray(v_bl, dtype=float))
    v_sl_axis = tables.axis('i_pulldown')
    pulldown = tables.i_pulldown(v_sl_axis)
    if not pulldown[-1] > pulldown[0]:
        raise ModelError('the SL pull-down current does not rise with V_SL')

    # An SL pull-down that is off is flat within the solver's noise. Its rising envelope,
    # with a ramp of 1 fA a step, can still be inverted.
    pulldown = numpy.maximum.accumulate(pulldown) + 1e-15 * numpy.arange(len(pulldown))
    low = numpy.zeros_like(v_bl)
    limit = pulldown[-1] if r_ohms <= 0 else min(pulldown[-1], numpy.max(v_bl) / r_ohms + 1e-12)
    high = numpy.full_like(v_bl, limit)
    for _ in range(steps):
        current = (low + high) / 2
        v_sl = numpy.interp(current, pulldown, v_sl_axis)
        v_node = v_sl + current * r_ohms
        more = tables.i_access(v_bl, v_node) > current
        low = numpy.where(more, current, low)
        high = numpy.where(more, high, current)
    return (low + high) / 2


# READ
#   C_BL dV_BL/dt = -I_cell(V_BL, R) - I_leak(V_BL) + I_iso(V_DL, V_BL)
#   C_DL dV_DL/dt =  I_load(V_DL)   - I_iso(V_DL, V_BL)
def dline_at_saenb(tables, r_ohms, path_scale=1.0, load_scale=1.0):
    """DLINE at the SAENB edge for a cell blown to a low SL through r_ohms, or for a cell
    that draws no current when r_ohms is None."""
    top = max(tables.v_bl_start, tables.vdd) + 0.1
    v_axis = numpy.linspace(0.0, top, 241)
    if r_ohms is None:
        i_cell_axis = numpy.zeros_like(v_axis)
    else:
        i_cell_axis = cell_current(tables, r_ohms, v_axis)

    def i_cell(v_bl):
        return path_scale * numpy.interp(v_bl, v_axis, i_cell_axis)

    def slope(cell_on):
        def rates(_, v):
            v_bl, v_dl = v
            i_iso = path_scale * float(tables.i_iso(v_dl, v_bl)[0])
            i_bl = (i_cell(v_bl) if cell_on else 0.0) + float(tables.i_leak(v_bl))
            dv_bl = (-i_bl + i_iso) / float(tables.c_bl(v_bl))
            dv_dl = (load_scale * float(tables.i_load(v_dl)) - i_iso) / float(tables.c_dl(v_dl))
            return [dv_bl, dv_dl]
        return rates

    state = [tables.v_bl_start, tables.v_dl_start]
    for cell_on, start, stop in ((False, tables.t_start, tables.t_wl), (True, tables.t_wl, tables.t_sense)):
        if stop <= start:
            continue
        run = solve_ivp(slope(cell_on), (start, stop), state, max_step=(stop - start) / 20, **SOLVER)
        if not run.success:
            raise ModelError('the read did not integrate: %s' % run.message)
        state = run.y[:, -1]
    return float(state[1])


def margins(tables, r_ohms, path_scale=1.0, load_scale=1.0):
    """Distances of the 0 and the 1 from the trip point, in volts."""
    zero = dline_at_saenb(tables, r_ohms, path_scale, load_scale)
    key = (path_scale, load_scale)
    ones = tables.__dict__.setdefault('_ones', {})
    if key not in ones:
        ones[key] = dline_at_saenb(tables, None, path_scale, load_scale)
    return tables.trip - zero, ones[key] - tables.trip


# SPREAD
# The mismatch draws give the relative spread of the cell path and of the load. Their effect on
# the DLINE levels comes from the read itself, moved by one sigma each way.
def level_sigmas(tables, r_ohms):
    sigmas = []
    for index in (0, 1):
        path = [margins(tables, r_ohms, 1 + sign * tables.path_sigma_rel)[index] for sign in (1, -1)]
        load = [margins(tables, r_ohms, 1, 1 + sign * tables.load_sigma_rel)[index] for sign in (1, -1)]
        sigmas.append(math.hypot((path[0] - path[1]) / 2, (load[0] - load[1]) / 2))
    return sigmas


def total_sigma(tables, level_sigma):
    return math.sqrt(tables.trip_sigma ** 2 + level_sigma ** 2 + tables.noise ** 2)


# ERROR PROBABILITY
def log10_tail(margin, sigma):
    """log10 of the chance that a normal draw of this sigma exceeds the margin."""
    if not sigma > 0:
        raise ModelError('a sigma of %g gives no error probability' % sigma)
    return float(norm.logsf(margin / sigma)) / LN10


def log10_error(tables, r_ohms):
    """The worse of the 0 and the 1, as log10 of the chance of a wrong bit."""
    zero, one = margins(tables, r_ohms)
    sigma_zero, sigma_one = level_sigmas(tables, r_ohms)
    return max(log10_tail(zero, total_sigma(tables, sigma_zero)),
               log10_tail(one, total_sigma(tables, sigma_one)))


def largest_resistance(tables, log10_target=-9.0, low=10.0, high=1e8, steps=24):
    """Largest fuse resistance whose error probability stays at the target, by bisection on log R.
    It is 0 when not even a shorted fuse reads."""
    if log10_error(tables, 0.0) > log10_target:
        return 0.0
    if log10_error(tables, low) > log10_target:
        raise ModelError('a shorted fuse reads but %.3g Ohm misses an error probability of 1e%g'
                         % (low, log10_target))
    if log10_error(tables, high) <= log10_target:
        raise ModelError('%.3g Ohm still meets an error probability of 1e%g' % (high, log10_target))
    low, high = math.log(low), math.log(high)
    for _ in range(steps):
        middle = (low + high) / 2
        if log10_error(tables, math.exp(middle)) <= log10_target:
            low = middle
        else:
            high = middle
    return math.exp(low)
