"""Liberty for the cideq cells: characterization from extracted netlists
(`char`), the Liberty text tree (`write`) and the checks on it (`check`).

    python -m cideq.liberty.char --out lib/cideq_tall_typ_1p20V_27C.lib
    python -m cideq.liberty.check sta|resim|regen|verilog ...
"""
