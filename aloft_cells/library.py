# ------------------------------------------------------------------
# library.py    the library cells and the parameters they are built with
# ------------------------------------------------------------------

CELLS = {
    "hbt_pair_abba": ("hbt_pair_abba", {}),
    "guard_ring":    ("guard_ring", {}),
    "hbt_bias_mirror": ("hbt_bias_mirror", {}),
    "hvnmos_tail_mirror": ("hvnmos_tail_mirror", {}),
    "hvnmos_tail_mirror_60": ("hvnmos_tail_mirror", {"ratio": 60}),
    "hvnmos_mirror_bank": ("hvnmos_mirror_bank", {}),
    "hvnmos_cg_pair": ("hvnmos_cg_pair", {}),
    "rppd_load_pair": ("rppd_load_pair", {}),
    "cmim_array": ("cmim_array", {}),
    "hbt_steering_quad": ("hbt_steering_quad", {}),
}

# cells that carry matched-group markers, judged by the ring and dummy rule
MATCHED = ("hbt_pair_abba", "hbt_bias_mirror", "hvnmos_tail_mirror", "hvnmos_tail_mirror_60", "hvnmos_mirror_bank",
           "hvnmos_cg_pair", "rppd_load_pair", "cmim_array", "hbt_steering_quad")


def jobs(folder):
    return [{"cell": generator, "params": given, "name": name, "out": f"{folder}/{name}.gds"}
            for name, (generator, given) in CELLS.items()]
