"""frequency"""


def run(corner):
    raise NotImplementedError
