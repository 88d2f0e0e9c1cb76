def into_source(device):
    """Conductance looking into a device's source with its gate and drain held."""
    return device["gm"] + device["gmbs"] + device["gds"]


def transconductance(pair, to_ground):
    """Gm of the degenerated pair with the outputs held; to_ground loads each source node."""
    return 0.5 * pair["gm"] * to_ground / (into_source(pair) + to_ground)


def noise_transfers(pair, to_ground, source_gds, cascode):
    """Power gain from one group's device noise currents (two devices each) to the half differential output."""
    split = into_source(pair) + to_ground
    return {
        "input": 2 * (0.5 * to_ground / split) ** 2,
        "tail": 2 * (0.5 * into_source(pair) / split) ** 2,
        "source": 2 * 0.25,
        "cascode": 2 * (0.5 * source_gds / (into_source(cascode) + source_gds)) ** 2,
        "degen": 2 * (0.5 * into_source(pair) / split) ** 2,
    }
