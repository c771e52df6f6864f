"""The first candidate: a follower core with an outer folded-cascode amplifier.

The sense device MC holds VSNS one source-gate voltage above VC. The current of
the sense diode is mirrored 1:1 into the pass gate as the pull-up, against a
pull-down of one d, so in regulation the sense diode carries d. A capacitor
from VSNS to the gate moves the gate with VSNS above a few hundred kilohertz,
where the mirrors are too slow, and the slew-rate enhancer and the gate clamp
take over when MC carries far less or far more than d.
"""

from dataclasses import dataclass

import hdl21 as h

from ... import schematic, tech
from ...primitives import cascode_mirror, diff_pair, divider, mim_array, pass_array

PORTS = ("VIN", "VSS", "VOUT", "VSNS", "VREF", "EN")


@dataclass(frozen=True)
class Params:
    name: str = "ldo"
    pass_fingers: int = 6          # per segment, 7 um each
    pass_segments: int = 6
    sense_w: int = 1000            # MC
    sense_l: int = 4000
    pair_w: int = 40000            # one side of the input pair
    pair_fingers: int = 8
    pair_l: int = 900
    cap_side: int = 16000          # every mim unit
    vc_units: int = 10             # VC capacitor
    gate_units: int = 3            # VSNS to the gate
    fold_units: int = 6            # folding sources, 62.5 nA units
    tail_units: int = 3
    load_units: int = 4
    divider_l: int = 48000         # feedback divider, two units a side
    unit_l: int = 1000             # mirror units of the sense chain and d lines
    sre_w: int = 16000             # slew-rate enhancer, 32 times its diode
    clamp_w: int = 2000
    hold_w: int = 1000


def nfet(w, l, nf=1, device="nfet_01v8"):
    return schematic.mos(tech.device(device), w // nf, l, nf=nf)


def pfet(w, l, nf=1, device="pfet_01v8"):
    return schematic.mos(tech.device(device), w // nf, l, nf=nf)


def mirror(name, device, unit_w, unit_l, ratios, cascode=False):
    params = cascode_mirror.Params(name=name, device=device, mirror_w=unit_w, mirror_l=unit_l,
                                   cascode_w=unit_w, cascode_l=unit_l, ratios=ratios,
                                   cascode=cascode)
    return cascode_mirror.schematic_module(params)


def capacitor(name, side, units):
    columns = units if units < 4 else units // 2
    rows = units // columns
    assignment = tuple("1" * columns for _ in range(rows))
    return mim_array.schematic_module(mim_array.Params(
        name=name, w=side, l=side, rows=rows, columns=columns, assignment=assignment))


def schematic_module(params=Params()):
    m = h.Module(name=params.name)
    for port in PORTS:
        m.add(h.Port(), name=port)
    vin, vss, vsns = m.VIN, m.VSS, m.VSNS

    def net(name):
        if not hasattr(m, name):
            m.add(h.Signal(), name=name)
        return getattr(m, name)

    def add(name, instance):
        m.add(instance, name=name)

    gate, vc, mid = net("gate"), net("vc"), net("mid")
    en, enb = net("en_i"), net("enb")

    # pass device
    array = pass_array.schematic_module(pass_array.Params(
        name=f"pass_array_f7_n{params.pass_fingers * params.pass_segments}_s{params.pass_segments}",
        finger_w=7000, fingers=params.pass_fingers, segments=params.pass_segments))
    add("pass", array(VIN=vin, VOUT=m.VOUT, G=gate))

    # enable
    add("inv1_p", pfet(1000, 150)(d=enb, g=m.EN, s=vin, b=vin))
    add("inv1_n", nfet(500, 150)(d=enb, g=m.EN, s=vss, b=vss))
    add("inv2_p", pfet(1000, 150)(d=en, g=enb, s=vin, b=vin))
    add("inv2_n", nfet(500, 150)(d=en, g=enb, s=vss, b=vss))
    add("off_gate", pfet(1000, 150)(d=gate, g=en, s=vin, b=vin))
    add("discharge", nfet(4000, 150)(d=vsns, g=enb, s=vss, b=vss))
    # VC waits on VREF with EN low, near the middle of the levels it settles
    # at over the corners (0.46 to 0.74 V), so that start-up slews it least
    add("preset_vc", nfet(1000, 150)(d=vc, g=enb, s=m.VREF, b=vss))

    # bias: native follower from VREF onto 1.2 Mohm
    pb, vr, rb = net("pb"), net("vr"), net("rb")
    add("follower", nfet(8000, 900, nf=4, device="nfet_03v3_nvt")(d=pb, g=m.VREF, s=vr, b=vss))
    resistor = divider.schematic_module(divider.Params(name="bias_resistor_w0p69", w=690,
                                                       unit_l=23780, upper=8, lower=8))
    add("rbias", resistor(TOP=vr, MID=net("rbias_mid"), BOT=rb, B=vss))
    add("bias_on", nfet(1000, 150)(d=rb, g=en, s=vss, b=vss))
    add("off_pb", pfet(1000, 150)(d=pb, g=en, s=vin, b=vin))
    nb, ncas, dline = net("nb"), net("ncas"), net("dline")
    fold_a, fold_b, pcas = net("fold_a"), net("fold_b"), net("pcas")
    bias_p = mirror("bias_p", "pfet_01v8_lvt", 4000, 2000,
                    (8, 2, 2, 1, params.fold_units, params.fold_units))
    add("bias_p", bias_p(IN=pb, OUT1=nb, OUT2=ncas, OUT3=dline, OUT4=fold_a, OUT5=fold_b,
                         VDD=vin))
    add("pcas_bias", pfet(1000, 8000, device="pfet_01v8_lvt")(d=pcas, g=pcas, s=vin, b=vin))
    add("cas_bias", nfet(1000, 4000, device="nfet_01v8_lvt")(d=ncas, g=ncas, s=vss, b=vss))
    tail = net("tail")
    bias_n = mirror("bias_n", "nfet_01v8_lvt", 4000, 2000, (2, params.tail_units, 2),
                    cascode=True)
    add("bias_n", bias_n(IN=nb, OUT1=tail, OUT2=pcas, VCAS=ncas, VSS=vss))

    # error amplifier: VREF against VSNS / 2, output VC
    feedback = divider.schematic_module(divider.Params(name="divider_w5p73_1to1", w=5730,
                                                       unit_l=params.divider_l, upper=2, lower=2))
    add("divider", feedback(TOP=vsns, MID=mid, BOT=vss, B=vss))
    # Junctions that hold MID between a diode under VSS and a diode over VIN.
    # The kit's poly resistor turns negative some hundred volts across a unit,
    # and ngspice has settled there in some runs, with MID hundreds of volts out.
    add("mid_clamp", pfet(1000, 150)(d=mid, g=vin, s=vin, b=vin))
    add("mid_clamp_n", nfet(1000, 150)(d=mid, g=vss, s=vss, b=vss))
    da = net("amp_d1")
    pair = diff_pair.schematic_module(diff_pair.Params(
        name="pair_nvt_ldo", device="nfet_03v3_nvt", w=params.pair_w, l=params.pair_l,
        fingers=params.pair_fingers, pattern="abba_baab"))
    add("pair", pair(D1=fold_a, D2=fold_b, G1=m.VREF, G2=mid, S=tail, B=vss))
    add("fold_cas_a", pfet(8000, 1000, nf=4, device="pfet_01v8_lvt")(
        d=da, g=pcas, s=fold_a, b=vin))
    add("fold_cas_b", pfet(8000, 1000, nf=4, device="pfet_01v8_lvt")(
        d=vc, g=pcas, s=fold_b, b=vin))
    load = mirror("amp_load", "nfet_01v8_lvt", 4000, 2000, (params.load_units, params.load_units),
                  cascode=True)
    add("amp_load", load(IN=da, OUT1=vc, VCAS=ncas, VSS=vss))
    cvc = capacitor("cap_vc", params.cap_side, params.vc_units)
    add("cap_vc", cvc(T1=vc, B1=vss, DUM=vss))

    # sense device and the sense mirrors, 1:1 into the gate
    nd, pu, clamp, y = net("nd"), net("pu"), net("clamp"), net("sre")
    add("sense", pfet(params.sense_w, params.sense_l, device="pfet_01v8_lvt")(
        d=nd, g=vc, s=vsns, b=vsns))
    sense_n = mirror("sense_n", "nfet_01v8_lvt", 1000, params.unit_l, (2, 2, 2, 8))
    add("sense_n", sense_n(IN=nd, OUT1=pu, OUT2=clamp, OUT3=y, VSS=vss))
    sense_p = mirror("sense_p", "pfet_01v8_lvt", 1000, params.unit_l, (2, 2))
    add("sense_p", sense_p(IN=pu, OUT1=gate, VDD=vin))

    # d line: pull-down and the clamp and slew-rate references
    pdn = net("pdn")
    d_n = mirror("dline_n", "nfet_01v8_lvt", 1000, params.unit_l, (2, 2, 4))
    add("dline_n", d_n(IN=dline, OUT1=gate, OUT2=pdn, VSS=vss))
    d_p = mirror("dline_p", "pfet_01v8_lvt", 1000, params.unit_l, (8, 32, 2))
    add("dline_p", d_p(IN=pdn, OUT1=clamp, OUT2=y, VDD=vin))

    # VSNS to the gate, so that the gate follows VSNS above the mirrors' poles
    cgate = capacitor("cap_gate", params.cap_side, params.gate_units)
    add("cap_gate", cgate(T1=gate, B1=vsns, DUM=vss))

    # slew-rate enhancer: when MC carries under d / 8, the rest of d / 2 flows
    # into a diode mirrored 1:32 onto the gate, so the extra pull-down is
    # bounded at 16 d
    add("sre_diode", nfet(500, 500, device="nfet_01v8_lvt")(d=y, g=y, s=vss, b=vss))
    add("sre", nfet(params.sre_w, 500, nf=4, device="nfet_01v8_lvt")(d=gate, g=y, s=vss, b=vss))
    # While the enhancer is on the inner loop is saturated, and VC would wind
    # up toward VIN and overshoot at start-up, so a copy of its diode holds
    # VC back.
    add("hold", nfet(params.hold_w, 500, device="nfet_01v8_lvt")(d=vc, g=y, s=vss, b=vss))

    # gate clamp, on when MC carries over 8 d, which at zero load means that it
    # sinks pass leakage; it holds the gate on VIN, where the leakage is least
    add("clamp", pfet(params.clamp_w, 150)(d=gate, g=clamp, s=vin, b=vin))
    cclamp = capacitor("cap_clamp", params.cap_side, 1)
    add("cap_clamp", cclamp(T1=clamp, B1=vin, DUM=vss))

    return m
