"""The rival: a two-stage amplifier with a class-AB gate driver and a step detector.

A folded-cascode stage drives the high-impedance node A, which a Miller
capacitor from VSNS makes the dominant pole; none is on the gate. A resistor
carries A to the driver's input AD, which holds the native follower that
pulls the pass gate up and the steering switch of the common-source
pull-down. Two comparators hold VSNS against a low-passed copy of itself and,
past their trigger level, pull AD down on a fall of VSNS and up on a rise,
which the resistor lets them do without moving the Miller capacitor.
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
    miller_units: int = 16         # VSNS to A
    highpass_units: int = 2        # VSNS to X
    fold_units: int = 4            # 0.25 uA units
    tail_units: int = 4
    sink_bias_l: int = 8000        # least zero-load sink, 13 nA
    limit_w: int = 96000           # pull-down bias that the switch adds, about 48 uA
    detector_units: int = 4        # tail of each comparator
    packet_w: int = 24000          # each detector's output, 12 uA at 96 half units
    isolation_l: int = 6000        # A to AD, four units
    pulldown_w: int = 32000        # eight times its diode
    diode_w: int = 5000            # 1:50 of the pass device
    follower_w: int = 40000
    sink_w: int = 40000            # 760 times its diode
    floor_sink_w: int = 40000      # 760 times its diode


def resistor_module(name, unit_l, units):
    return divider.schematic_module(divider.Params(name=name, w=690, unit_l=unit_l,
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

    gate, a, ad, mid = net("gate"), net("a"), net("ad"), net("mid")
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

    # bias: native follower from VREF onto 1.2 Mohm, 0.5 uA into four half units
    pb, vr, rb = net("pb"), net("vr"), net("rb")
    add("follower", nfet(8000, 900, nf=4, device="nfet_03v3_nvt")(d=pb, g=m.VREF, s=vr, b=vss))
    add("rbias", resistor_module("bias_resistor_w0p69", 23780, 8)(
        TOP=vr, MID=net("rbias_mid"), BOT=rb, B=vss))
    add("bias_on", nfet(1000, 150)(d=rb, g=en, s=vss, b=vss))
    add("off_pb", pfet(1000, 150)(d=pb, g=en, s=vin, b=vin))
    nb, ncas, pcas, xr = net("nb"), net("ncas"), net("pcas"), net("xr")
    fold_a, fold_b, mis, md, s2 = (net("fold_a"), net("fold_b"), net("mis"), net("md"),
                                   net("s2"))
    # half units of 0.125 uA, so that every branch holds an even count
    bias_p = mirror("bias_p", "pfet_01v8_lvt", 4000, 2000,
                    tuple(2 * units for units in (2, 1, 1, params.fold_units, params.fold_units)))
    add("bias_p", bias_p(IN=pb, OUT1=nb, OUT2=ncas, OUT3=fold_a, OUT4=fold_b, VDD=vin))
    # small currents beside the mirror
    add("limit", pfet(params.limit_w, 500, nf=8, device="pfet_01v8_lvt")(d=mis, g=pb, s=vin,
                                                                         b=vin))
    add("sink_bias", pfet(420, params.sink_bias_l, device="pfet_01v8_lvt")(d=s2, g=pb, s=vin,
                                                                          b=vin))
    tail, det_down, det_up = net("tail"), net("det_down_s"), net("det_up_s")
    bias_n = mirror("bias_n", "nfet_01v8_lvt", 1000, 2000,
                    tuple(2 * units for units in (1, params.tail_units, 1,
                                                  params.detector_units, params.detector_units)))
    add("bias_n", bias_n(IN=nb, OUT1=tail, OUT2=pcas, OUT3=det_down, OUT4=det_up, VSS=vss))
    add("top_ref_bias", nfet(420, 4000, device="nfet_01v8_lvt")(d=xr, g=nb, s=vss, b=vss))
    add("pcas_bias", pfet(1000, 8000, device="pfet_01v8_lvt")(d=pcas, g=pcas, s=vin, b=vin))
    add("cas_bias", nfet(1000, 4000, device="nfet_01v8_lvt")(d=ncas, g=ncas, s=vss, b=vss))

    # error amplifier: VREF against VSNS / 2, output A
    # two long units a side, so that the benches' nodesets on its inner nodes hold
    add("divider", resistor_module("divider_w0p69", 94880, 2)(TOP=vsns, MID=mid, BOT=vss, B=vss))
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
    add("isolation", resistor_module("isolation_resistor_w0p69", params.isolation_l, 2)(
        TOP=a, MID=net("isolation_mid"), BOT=ad, B=vss))

    # class-AB driver: AD falls, the follower lets go and the switch adds the
    # limit to the pull-down's bias. A diode-connected copy of the pass
    # device at 1:50 holds the gate, so that the pass current is fifty times
    # the pull-down's excess over the follower, and the gate's pole moves
    # with the load at gm_p / 50 over the gate's capacitance.
    add("pullup", nfet(params.follower_w, 900, nf=8, device="nfet_03v3_nvt")(
        d=vin, g=ad, s=gate, b=vss))
    add("gate_diode", pfet(params.diode_w, 350, device="pfet_01v8_lvt")(d=gate, g=gate, s=vin,
                                                                        b=vin))
    add("steer", pfet(2000, 500)(d=md, g=ad, s=mis, b=vin))
    add("pulldown_diode", nfet(4000, 500, nf=2, device="nfet_01v8_lvt")(d=md, g=md, s=vss, b=vss))
    add("pulldown", nfet(params.pulldown_w, 500, nf=8, device="nfet_01v8_lvt")(
        d=gate, g=md, s=vss, b=vss))

    # zero-load sinks: a least sink keeps the pass device's transconductance
    # up at zero load. As A nears the top of its range, a copy of a reference
    # diode from VIN takes A's surplus into the second sink's diode, so that
    # the sink follows the pass leakage where the amplifier asks for less
    # current than the pass device leaks.
    add("floor_sink_diode", nfet(420, 4000, device="nfet_01v8_lvt")(d=s2, g=s2, s=vss, b=vss))
    add("floor_sink", nfet(params.floor_sink_w, 500, nf=4, device="nfet_01v8_lvt")(
        d=vsns, g=s2, s=vss, b=vss))
    s3 = net("s3")
    add("top_ref", pfet(1000, 1000, device="pfet_01v8_lvt")(d=xr, g=xr, s=vin, b=vin))
    add("top_sense", pfet(16000, 1000, nf=16, device="pfet_01v8_lvt")(d=s3, g=xr, s=a, b=vin))
    add("sink_diode", nfet(420, 4000, device="nfet_01v8_lvt")(d=s3, g=s3, s=vss, b=vss))
    add("sink", nfet(params.sink_w, 500, nf=4, device="nfet_01v8_lvt")(d=vsns, g=s3, s=vss,
                                                                       b=vss))

    # step detector: X follows VSNS through a capacitor and settles on VREF
    # through 1.1 Mohm, so that X - VREF is VSNS less its low-passed copy.
    # Each comparator's pair is sized 2:1 and trips where its narrow side
    # carries half the tail, about 25 mV from balance; its output then
    # switches a bounded current onto AD.
    x = net("x")
    add("highpass_r", resistor_module("highpass_resistor_w0p69", 23780, 8)(
        TOP=m.VREF, MID=net("highpass_mid"), BOT=x, B=vss))
    chp = capacitor("cap_highpass", params.cap_side, params.highpass_units)
    add("cap_highpass", chp(T1=x, B1=vsns, DUM=vss))
    # a fall of VSNS: the narrow side is on VREF
    dn_p, dn_c, dn_k = net("det_down_p"), net("det_down_o"), net("det_down_k")
    add("down_wide", nfet(2000, 500, nf=2, device="nfet_03v3_nvt")(d=vin, g=x, s=det_down, b=vss))
    add("down_narrow", nfet(1000, 500, device="nfet_03v3_nvt")(d=dn_p, g=m.VREF, s=det_down,
                                                                b=vss))
    add("down_p", pfet(1000, 2000, device="pfet_01v8_lvt")(d=dn_p, g=dn_p, s=vin, b=vin))
    add("down_p_copy", pfet(1000, 2000, device="pfet_01v8_lvt")(d=dn_c, g=dn_p, s=vin, b=vin))
    add("down_ref", nfet(1000 * params.detector_units, 2000, nf=params.detector_units // 2,
                         device="nfet_01v8_lvt")(d=dn_c, g=nb, s=vss, b=vss))
    add("down_switch", nfet(1000, 150)(d=ad, g=dn_c, s=dn_k, b=vss))
    add("down_limit", nfet(params.packet_w, 500, nf=4, device="nfet_01v8_lvt")(
        d=dn_k, g=nb, s=vss, b=vss))
    # a rise of VSNS: the narrow side is on X
    up_p, up_c, up_k, up_i = (net("det_up_p"), net("det_up_o"), net("det_up_k"),
                              net("det_up_i"))
    add("up_wide", nfet(2000, 500, nf=2, device="nfet_03v3_nvt")(d=vin, g=m.VREF, s=det_up, b=vss))
    add("up_narrow", nfet(1000, 500, device="nfet_03v3_nvt")(d=up_p, g=x, s=det_up, b=vss))
    add("up_p", pfet(1000, 2000, device="pfet_01v8_lvt")(d=up_p, g=up_p, s=vin, b=vin))
    add("up_p_copy", pfet(1000, 2000, device="pfet_01v8_lvt")(d=up_c, g=up_p, s=vin, b=vin))
    add("up_ref", nfet(1000 * params.detector_units, 2000, nf=params.detector_units // 2,
                       device="nfet_01v8_lvt")(d=up_c, g=nb, s=vss, b=vss))
    add("up_invert_p", pfet(1000, 150)(d=up_i, g=up_c, s=vin, b=vin))
    add("up_invert_n", nfet(1000, 2000, device="nfet_01v8_lvt")(d=up_i, g=nb, s=vss, b=vss))
    add("up_switch", pfet(1000, 150)(d=ad, g=up_i, s=up_k, b=vin))
    add("up_limit", pfet(params.packet_w, 500, nf=4, device="pfet_01v8_lvt")(
        d=up_k, g=pb, s=vin, b=vin))

    return m
