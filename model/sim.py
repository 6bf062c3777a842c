"""Block runs of the model: one deck a run, each in its own folder under the bench's run folder."""

from model import DECKS, vcodeck


def start(name, deck, env, changes=()):
    """Assemble a deck of model/decks against the corner's models and cells and start ngspice on it."""
    text = vcodeck.assemble(DECKS / deck, env)
    return vcodeck.run(name, text, env, changes)


def finish(name, process, env):
    """Wait for a run, fail on a non-zero exit, and return its printed figures and its folder."""
    return vcodeck.figures(name, process, env)
