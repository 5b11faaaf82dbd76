# Netlist checks shared by the block tests


def check_netlist(desc, ports):
    """Unique instance names, every port on a device, mult equal to m on every kit line."""
    lines = desc.spice_lines()
    print("\n".join(lines))
    names = [line.split()[0] for line in lines]
    assert len(names) == len(set(names))
    nets = {net for line in lines for net in line.split()[1:5]}
    assert set(ports) <= nets
    for line in lines:
        params = dict(token.split("=") for token in line.split()[6:])
        assert params["mult"] == params["m"]
    assert tuple(desc.ports) == tuple(ports)
