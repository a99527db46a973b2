"""Latch nodes of the sequencer's gate netlist and their levels in power-down."""

import re

# every flip-flop of the gate netlist resets to 0, and with the clock stopped
# low the master (net6, net4) and the slave (net5, net2) both hold that 0,
# with the reset pulling db high and the clock's inverters at clkneg high;
# the clock gate's latch is open while the clock is low and pd keeps its
# enable high, so int_gate holds 1
RESET_LEVELS = {
    "sg13g2_dfrbpq_1": {"net6": 1, "net4": 0, "net5": 0, "net2": 1, "net1": 1, "db": 1,
                        "clkneg": 1, "clkpos": 0},
    "sg13g2_lgcp_1": {"net1": 0, "int_gate": 1, "net3": 1, "clkb": 1, "clkbb": 0},
}

# cell names of the kit's sequential cells, any of which would need its own
# entry above before its latches could be given a state
SEQUENTIAL = re.compile(r"sg13g2_(df|dl|lgcp|sdf|sighold)")


def reset_latches(netlist_text):
    """(instance, node, level) of every latch node of the ventap_seq gate
    netlist, in its reset state with the clock stopped low."""
    latches = []
    for line in netlist_text.splitlines():
        fields = line.split()
        if not fields or not fields[0].upper().startswith("X"):
            continue
        cell = fields[-1].lower()
        if not SEQUENTIAL.match(cell):
            continue
        if cell not in RESET_LEVELS:
            raise ValueError(f"{fields[0]} is a {cell}, whose latch nodes have no reset state here")
        for node, level in RESET_LEVELS[cell].items():
            latches.append((fields[0].lower(), node, level))
    if not latches:
        raise ValueError("the gate netlist holds no flip-flop")
    return latches


def nodeset_lines(prefix, netlist_text, vdd_expression="vdd"):
    """.nodeset lines that put the latches of the sequencer at prefix in their
    reset state."""
    return "".join(f".nodeset v({prefix}.{instance}.{node})={{{vdd_expression if level else '0'}}}\n"
                   for instance, node, level in reset_latches(netlist_text))

