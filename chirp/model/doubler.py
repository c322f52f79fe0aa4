"""doubler"""


def run(corner):
    raise NotImplementedError
