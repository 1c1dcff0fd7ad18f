"""Command line run in the test process"""

from guidearray.cli import main


def run(argv):
    """Run the command line in this process and return its exit status."""
    try:
        return main(argv)
    except SystemExit as stop:
        return stop.code
