"""ngspice runs of the PFAL cells"""
