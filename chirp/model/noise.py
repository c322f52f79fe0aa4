"""noise"""


def run(corner):
    raise NotImplementedError
