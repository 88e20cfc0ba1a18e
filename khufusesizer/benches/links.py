# Link rewrite

from ..cells.common import ROLE_MODELS
from .runner import BenchError

LINK_MODELS = tuple(model.lower() for model in ROLE_MODELS["link"])


def on_net(node, net):
    """True when a node is the net or, in a Magic netlist, one of its pieces (net__...)."""
    node, net = node.lower(), net.lower()
    return node == net or node.startswith(net + "__")


def replace_link(text, net, value, source):
    """Netlist text with the one link on a net replaced by a resistor of that value."""
    lines = text.splitlines()

    # Join each instance with its continuation lines
    statements = []
    for index, line in enumerate(lines):
        if line.lstrip().startswith("+") and statements:
            statements[-1][1] = index
        else:
            statements.append([index, index])

    # Find the links with a terminal on the net
    matches = []
    for first, last in statements:
        joined = " ".join(line.strip().lstrip("+").split(";", 1)[0] for line in lines[first:last + 1])
        tokens = joined.split()
        if not tokens or tokens[0][0] not in "xX":
            continue
        positional = [token for token in tokens[1:] if "=" not in token]
        if len(positional) < 3 or positional[-1].lower() not in LINK_MODELS:
            continue
        terminals = positional[:2]
        if any(on_net(terminal, net) for terminal in terminals):
            matches.append((first, last, tokens[0], terminals))
    if len(matches) != 1:
        raise BenchError(source, f"{len(matches)} {' or '.join(LINK_MODELS)} instances have a terminal on net "
                                 f"{net}, expected 1")

    # Put the resistor in place of the instance
    first, last, name, terminals = matches[0]
    resistance = value if isinstance(value, str) else f"{value:g}"
    lines[first:last + 1] = [f"R{name[1:]} {terminals[0]} {terminals[1]} {resistance}"]
    return "\n".join(lines) + ("\n" if text.endswith("\n") else "")
