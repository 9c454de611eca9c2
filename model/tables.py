import json
import math

import numpy
from scipy.interpolate import RegularGridInterpolator

CURVES = {
    'i_access': ('v_bl', 'v_node'),
    'i_iso': ('v_dl', 'v_bl'),
    'i_pulldown': ('v_sl',),
    'i_load': ('v_dl',),
    'i_leak': ('v_bl',),
    'c_bl': ('v_bl',),
    'c_dl': ('v_dl',),
}
SCALARS = ('vdd', 'trip', 't_start', 't_wl', 't_sense', 'v_bl_start', 'v_dl_start',
           'trip_sigma', 'path_sigma_rel', 'load_sigma_rel', 'noise')


class TableError(Exception):
    pass


def _rounded(values):
    return numpy.vectorize(lambda x: float('%.7g' % x))(numpy.asarray(values, dtype=float)).tolist()


def write(path, corner, scalars, curves):
    """Block tables of one corner as JSON text. curves maps a name to (axes, values)."""
    data = {'corner': corner, 'scalars': {name: float(scalars[name]) for name in SCALARS}, 'curves': {}}
    for name in CURVES:
        axes, values = curves[name]
        data['curves'][name] = {'axes': [_rounded(axis) for axis in axes], 'values': _rounded(values)}
    with open(path, 'w') as handle:
        json.dump(data, handle, indent=None)
        handle.write('\n')


class Tables:
    """The block tables of one corner, as functions of the node voltages."""

    def __init__(self, data, source='tables'):
        try:
            self.corner = str(data['corner'])
            scalars, curves = data['scalars'], data['curves']
        except (KeyError, TypeError) as error:
            raise TableError('%s: no %s' % (source, error))
        missing = [name for name in SCALARS if name not in scalars] + [name for name in CURVES if name not in curves]
        if missing:
            raise TableError('%s: missing %s' % (source, ', '.join(missing)))
        for name in SCALARS:
            value = scalars[name]
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise TableError('%s: %s is not a number' % (source, name))
            setattr(self, name, float(value))
        self._curves = {name: self._curve(source, name, curves[name]) for name in CURVES}
        self._grids = {name: RegularGridInterpolator(*self._curves[name])
                       for name, axes in CURVES.items() if len(axes) == 2}
        if not self.t_start <= self.t_wl < self.t_sense:
            raise TableError('%s: the word line must rise after the start and before SAENB' % source)
        for name in ('c_bl', 'c_dl'):
            if numpy.any(self._curves[name][1] <= 0):
                raise TableError('%s: %s must be positive' % (source, name))

    @staticmethod
    def _curve(source, name, curve):
        try:
            axes = [numpy.asarray(axis, dtype=float) for axis in curve['axes']]
            values = numpy.asarray(curve['values'], dtype=float)
        except (KeyError, TypeError, ValueError) as error:
            raise TableError('%s: %s is garbled (%s)' % (source, name, error))
        if len(axes) != len(CURVES[name]) or values.shape != tuple(len(axis) for axis in axes):
            raise TableError('%s: %s has the shape %s on axes of %s points'
                             % (source, name, values.shape, [len(axis) for axis in axes]))
        for axis in axes:
            if len(axis) < 2 or numpy.any(numpy.diff(axis) <= 0):
                raise TableError('%s: an axis of %s is not rising' % (source, name))
        if not numpy.all(numpy.isfinite(values)):
            raise TableError('%s: %s holds a value that is not a number' % (source, name))
        return axes, values

    def _one(self, name, x):
        axes, values = self._curves[name]
        return numpy.interp(x, axes[0], values)

    def _two(self, name, x, y):
        axes, values = self._curves[name]
        x = numpy.clip(x, axes[0][0], axes[0][-1])
        y = numpy.clip(y, axes[1][0], axes[1][-1])
        return self._grids[name](numpy.stack(numpy.broadcast_arrays(x, y), axis=-1))

    # Currents in the directions of the node equations
    def i_access(self, v_bl, v_node):
        return self._two('i_access', v_bl, v_node)     # BL into the cell node

    def i_iso(self, v_dl, v_bl):
        return self._two('i_iso', v_dl, v_bl)          # DLINE into BL

    def i_pulldown(self, v_sl):
        return self._one('i_pulldown', v_sl)           # SL to ground

    def i_load(self, v_dl):
        return self._one('i_load', v_dl)               # load into DLINE

    def i_leak(self, v_bl):
        return self._one('i_leak', v_bl)               # out of BL

    def c_bl(self, v_bl):
        return self._one('c_bl', v_bl)

    def c_dl(self, v_dl):
        return self._one('c_dl', v_dl)

    def axis(self, name, index=0):
        return self._curves[name][0][index]


def read(path):
    try:
        with open(path) as handle:
            data = json.load(handle)
    except OSError as error:
        raise TableError('cannot read the tables: %s' % error)
    except ValueError as error:
        raise TableError('%s is not a table file: %s' % (path, error))
    return Tables(data, path)
