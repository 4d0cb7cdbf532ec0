# ==========================================================================
# args.py  argument parser that stops with one line
# ==========================================================================

import argparse


class UsageError(Exception):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise UsageError(message)
