"""The rival: a two-stage amplifier with a class-AB gate driver and a step detector.

A folded-cascode stage drives the high-impedance node A. A carries the native
follower that pulls the pass gate up and, through an inverting switch, the
common-source pull-down, so that A is the driver's one input. A Miller
capacitor from VSNS to A sets the dominant pole; none is on the gate. Two
comparators hold VSNS against a low-passed copy of itself and, past their
trigger level, pull A down on a fall of VSNS and push it up on a rise.
"""

from dataclasses import dataclass

import hdl21 as h

from ...primitives import cascode_mirror, diff_pair, divider, mim_array, pass_array
from .follower import PORTS, capacitor, mirror, nfet, pfet


@dataclass(frozen=True)
class Params:
    name: str = "ldo"
    pass_fingers: int = 6          # per segment, 7 um each
    pass_segments: int = 6
    pair_w: int = 40000            # one side of the input pair
    pair_fingers: int = 8
    pair_l: int = 900
    cap_side: int = 16000          # every mim unit
    miller_units: int = 8          # VSNS to A
    lowpass_units: int = 2         # the detectors' copy of VSNS
    fold_units: int = 4            # 0.25 uA units
    tail_units: int = 4
    floor_units: int = 1           # least pull-down bias
    limit_units: int = 8           # greatest pull-down bias
    detector_units: int = 2        # tail of each comparator
    pulldown_w: int = 4000         # four times its diode
    follower_w: int = 8000
    shunt_w: int = 50000
    keeper_w: int = 20000


def divider_module(name, units):
    return divider.schematic_module(divider.Params(name=name, w=690, unit_l=23780,
                                                   upper=units, lower=units))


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

    gate, a, mid = net("gate"), net("a"), net("mid")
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
    add("off_a", nfet(1000, 150)(d=a, g=enb, s=vss, b=vss))
    add("discharge", nfet(4000, 150)(d=vsns, g=enb, s=vss, b=vss))

    # bias: native follower from VREF onto 1.2 Mohm, 0.5 uA into two units
    pb, vr, rb = net("pb"), net("vr"), net("rb")
    add("follower", nfet(8000, 900, nf=4, device="nfet_03v3_nvt")(d=pb, g=m.VREF, s=vr, b=vss))
    add("rbias", divider_module("bias_resistor_w0p69", 8)(TOP=vr, MID=net("rbias_mid"), BOT=rb,
                                                           B=vss))
    add("bias_on", nfet(1000, 150)(d=rb, g=en, s=vss, b=vss))
    add("off_pb", pfet(1000, 150)(d=pb, g=en, s=vin, b=vin))
    nb, ncas, pcas, xr = net("nb"), net("ncas"), net("pcas"), net("xr")
    fold_a, fold_b, mis, md = net("fold_a"), net("fold_b"), net("mis"), net("md")
    # half units of 0.125 uA, so that every branch holds an even count
    bias_p = mirror("bias_p", "pfet_01v8_lvt", 1000, 2000,
                    tuple(2 * units for units in (2, 1, 1, params.fold_units, params.fold_units,
                                                  params.limit_units, params.floor_units)))
    add("bias_p", bias_p(IN=pb, OUT1=nb, OUT2=ncas, OUT3=fold_a, OUT4=fold_b, OUT5=mis, OUT6=md,
                         VDD=vin))
    tail, det_down, det_up = net("tail"), net("det_down_s"), net("det_up_s")
    bias_n = mirror("bias_n", "nfet_01v8_lvt", 1000, 2000,
                    tuple(2 * units for units in (1, params.tail_units, 1, 1,
                                                  params.detector_units, params.detector_units)))
    add("bias_n", bias_n(IN=nb, OUT1=tail, OUT2=pcas, OUT3=xr, OUT4=det_down, OUT5=det_up,
                         VSS=vss))
    add("pcas_bias", pfet(1000, 8000, device="pfet_01v8_lvt")(d=pcas, g=pcas, s=vin, b=vin))
    add("cas_bias", nfet(1000, 4000, device="nfet_01v8_lvt")(d=ncas, g=ncas, s=vss, b=vss))

    # error amplifier: VREF against VSNS / 2, output A
    add("divider", divider_module("divider_w0p69", 8)(TOP=vsns, MID=mid, BOT=vss, B=vss))
    # Junctions that hold MID between a diode under VSS and a diode over VIN,
    # long enough that their leakage is small beside the 1 uA divider. The
    # kit's poly resistor turns negative some hundred volts across a unit, and
    # ngspice has settled there with MID hundreds of volts out.
    add("mid_clamp", pfet(420, 1000)(d=mid, g=vin, s=vin, b=vin))
    add("mid_clamp_n", nfet(420, 1000)(d=mid, g=vss, s=vss, b=vss))
    pair = diff_pair.schematic_module(diff_pair.Params(
        name="pair_nvt_ldo", device="nfet_03v3_nvt", w=params.pair_w, l=params.pair_l,
        fingers=params.pair_fingers, pattern="abba_baab"))
    add("pair", pair(D1=fold_a, D2=fold_b, G1=m.VREF, G2=mid, S=tail, B=vss))
    xbc = net("xbc")
    add("fold_cas_a", pfet(8000, 1000, nf=4, device="pfet_01v8_lvt")(d=a, g=pcas, s=fold_a,
                                                                      b=vin))
    add("fold_cas_b", pfet(8000, 1000, nf=4, device="pfet_01v8_lvt")(d=xbc, g=pcas, s=fold_b,
                                                                      b=vin))
    load = mirror("amp_load", "nfet_01v8_lvt", 2000, 2000, (2, 2), cascode=True)
    add("amp_load", load(IN=xbc, OUT1=a, VCAS=ncas, VSS=vss))
    cmiller = capacitor("cap_miller", params.cap_side, params.miller_units)
    add("cap_miller", cmiller(T1=a, B1=vsns, DUM=vss))

    # class-AB driver: A falls, the follower lets go and the switch opens the
    # pull-down's bias from the floor up to the limit
    add("pullup", nfet(params.follower_w, 900, nf=2, device="nfet_03v3_nvt")(
        d=vin, g=a, s=gate, b=vss))
    add("steer", pfet(2000, 500)(d=md, g=a, s=mis, b=vin))
    add("pulldown_diode", nfet(1000, 1000, device="nfet_01v8_lvt")(d=md, g=md, s=vss, b=vss))
    add("pulldown", nfet(params.pulldown_w, 1000, nf=2, device="nfet_01v8_lvt")(
        d=gate, g=md, s=vss, b=vss))

    # zero-load sink and keeper: as A nears VIN a copy of the reference diode
    # takes A's surplus, which sinks the pass leakage from VSNS and holds the
    # gate on VIN
    s, kp = net("s"), net("kp")
    add("top_ref", pfet(1000, 1000, device="pfet_01v8_lvt")(d=xr, g=xr, s=vin, b=vin))
    add("top_sense", pfet(16000, 1000, nf=16, device="pfet_01v8_lvt")(d=s, g=xr, s=a, b=vin))
    add("sink_diode", nfet(420, 12000, device="nfet_01v8_lvt")(d=s, g=s, s=vss, b=vss))
    add("sink", nfet(params.shunt_w, 1000, nf=10, device="nfet_01v8_lvt")(d=vsns, g=s, s=vss,
                                                                          b=vss))
    add("keeper_copy", nfet(420, 4000, device="nfet_01v8_lvt")(d=kp, g=s, s=vss, b=vss))
    add("keeper_diode", pfet(420, 2000, device="pfet_01v8_lvt")(d=kp, g=kp, s=vin, b=vin))
    add("keeper", pfet(params.keeper_w, 500, nf=2, device="pfet_01v8_lvt")(d=gate, g=kp, s=vin,
                                                                          b=vin))

    # step detector: each comparator holds VSNS against its low-passed copy,
    # sized 4:1 so that it trips some tens of millivolts from balance
    lp = net("lp")
    add("lowpass_r", divider_module("lowpass_resistor_w0p69", 8)(TOP=vsns, MID=net("lowpass_mid"),
                                                                  BOT=lp, B=vss))
    clp = capacitor("cap_lowpass", params.cap_side, params.lowpass_units)
    add("cap_lowpass", clp(T1=lp, B1=vss, DUM=vss))
    # a fall of VSNS: the narrow side, on the copy, sinks from A through a pair of mirrors
    dn_p, dn_n = net("det_down_p"), net("det_down_n")
    add("down_wide", nfet(4000, 500, nf=4, device="nfet_01v8_lvt")(d=vin, g=vsns, s=det_down,
                                                                   b=vss))
    add("down_narrow", nfet(1000, 500, device="nfet_01v8_lvt")(d=dn_p, g=lp, s=det_down, b=vss))
    add("down_p", pfet(1000, 1000, device="pfet_01v8_lvt")(d=dn_p, g=dn_p, s=vin, b=vin))
    add("down_p_copy", pfet(1000, 1000, device="pfet_01v8_lvt")(d=dn_n, g=dn_p, s=vin, b=vin))
    add("down_n", nfet(1000, 1000, device="nfet_01v8_lvt")(d=dn_n, g=dn_n, s=vss, b=vss))
    add("down_out", nfet(1000, 1000, device="nfet_01v8_lvt")(d=a, g=dn_n, s=vss, b=vss))
    # a rise of VSNS: the narrow side, on VSNS, sources into A through a mirror
    up_p = net("det_up_p")
    add("up_wide", nfet(4000, 500, nf=4, device="nfet_01v8_lvt")(d=vin, g=lp, s=det_up, b=vss))
    add("up_narrow", nfet(1000, 500, device="nfet_01v8_lvt")(d=up_p, g=vsns, s=det_up, b=vss))
    add("up_p", pfet(1000, 1000, device="pfet_01v8_lvt")(d=up_p, g=up_p, s=vin, b=vin))
    add("up_out", pfet(1000, 1000, device="pfet_01v8_lvt")(d=a, g=up_p, s=vin, b=vin))

    return m
