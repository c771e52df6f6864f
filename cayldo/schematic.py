"""Hdl21 views of the kit's MOS devices, written as the kit and LVS read them.

`w` is the total width of one device over all its fingers, `nf` the finger
count and `m` the number of parallel devices. The `mult` field that
sky130-hdl21's own parameter class writes is left out, because ngspice
ignores it (design review R2).
"""

import io
from decimal import Decimal

import hdl21 as h
import sky130_hdl21


@h.paramclass
class MosDrawn:
    w = h.Param(dtype=h.Scalar, desc="total width of all fingers, um")
    l = h.Param(dtype=h.Scalar, desc="gate length, um")
    nf = h.Param(dtype=int, desc="finger count", default=1)
    m = h.Param(dtype=int, desc="parallel devices", default=1)


_MODULES = {}


def mos_module(device):
    if device.name not in _MODULES:
        _MODULES[device.name] = sky130_hdl21.xtor_module(device.model, params=MosDrawn)
    return _MODULES[device.name]


def um(nm):
    return Decimal(nm) / Decimal(1000)


def mos(device, finger_w, l, nf=1, m=1):
    """An instance generator of a device with fingers of finger_w nm."""
    params = MosDrawn(w=um(finger_w * nf), l=um(l), nf=nf, m=m)
    return mos_module(device)(params)


def spice(module):
    """SPICE text of a module and everything below it."""
    out = io.StringIO()
    h.netlist(module, out, fmt="spice")
    return out.getvalue()
