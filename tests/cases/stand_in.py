"""Stand-in buffer netlist for the pipeline tests"""


# each rail is kept while PC is low and held while PC is up, each output follows PC when its held rail is
# high, and at the end of a wait an output whose rail is low rests at its own level; PC sees only a
# resistor and a capacitor to VSS
def stand_in(rest_y=0.2, rest_y_n=0.3, resistance="1meg", capacitance="10f", swapped=False, output=None):
    y, y_n = ("MAN", "MA") if swapped else ("MA", "MAN")
    text = f""".subckt pfal_buf A A_N Y Y_N PC VSS
.model hold sw vt=-0.01 vh=0 ron=1k roff=1e15
SA MA A VSS PC hold
SAN MAN A_N VSS PC hold
CMA MA VSS 10f
CMAN MAN VSS 10f
BY Y VSS V = V(PC)*min(1, max(0, V({y})/0.6)) + {rest_y}*max(0, 1 - V(A)/0.6)*max(0, 1 - V(PC)/0.1)
BYN Y_N VSS V = V(PC)*min(1, max(0, V({y_n})/0.6)) + {rest_y_n}*max(0, 1 - V(A_N)/0.6)*max(0, 1 - V(PC)/0.1)
RPC PC VSS {resistance}
CPC PC VSS {capacitance}
.ends
"""
    # drive each output through a resistor, so that its load sets how fast it follows
    if output:
        text = text.replace("BY Y VSS", "BY YI VSS").replace("BYN Y_N VSS", "BYN YNI VSS")
        text = text.replace(".ends", f"ROY YI Y {output}\nROYN YNI Y_N {output}\n.ends")
    return text
