"""Workers for a bench that runs its own decks side by side

Each ngspice run takes one thread, so a bench runs at most as many decks at once as the cores that it
was given (its CPU affinity), and never more than it asks for.
"""

import os


def given():
    """Cores in this process's CPU affinity."""
    return max(1, len(os.sched_getaffinity(0)))


def workers(wanted):
    """wanted runs side by side, or fewer on a machine with fewer cores."""
    return max(1, min(int(wanted), given()))
