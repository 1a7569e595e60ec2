"""Kit device lines with junction areas from the strip rule"""
import math


def number(value):
    return ("%.4f" % value).rstrip("0").rstrip(".")


def mos(name, drain, gate, source, body, model, width, length, fingers, note="", copies=1):
    """One MOSFET, ad/as/pd/ps from finger width, drain and source strips.

    copies > 1 writes m, for equal kit devices in parallel that share one
    mismatch draw.
    """
    finger = width / fingers
    drains = math.ceil(fingers / 2)
    sources = fingers // 2 + 1
    line = (f"{name} {drain} {gate} {source} {body} sky130_fd_pr__{model} L={number(length)} "
            f"W={number(width)} nf={fingers} ad={number(drains * finger * 0.29)} "
            f"as={number(sources * finger * 0.29)} pd={number(drains * 2 * (finger + 0.29))} "
            f"ps={number(sources * 2 * (finger + 0.29))}")
    if copies > 1:
        line += f" m={copies}"
    return f"{line} $ {note}" if note else line


def nfet(name, drain, gate, source, body, width, length, fingers=1, note=""):
    return mos(name, drain, gate, source, body, "nfet_01v8", width, length, fingers, note)


def pfet(name, drain, gate, source, body, width, length, fingers=1, note="", copies=1):
    return mos(name, drain, gate, source, body, "pfet_01v8", width, length, fingers, note, copies)


def mim(name, top, bottom, width, length, note=""):
    line = f"{name} {top} {bottom} sky130_fd_pr__cap_mim_m3_1 W={number(width)} L={number(length)}"
    return f"{line} $ {note}" if note else line


def resistor(name, first, second, body, width, length, note=""):
    line = f"{name} {first} {second} {body} sky130_fd_pr__res_high_po W={number(width)} L={number(length)}"
    return f"{line} $ {note}" if note else line
