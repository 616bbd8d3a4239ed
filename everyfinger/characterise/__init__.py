"""Characterisation"""


class CharacteriseError(RuntimeError):
    pass
