"""The project's own PCell library, EXLATT."""

import klayout.db as db

LIBRARY_NAME = "EXLATT"


class Library(db.Library):

    def __init__(self):
        from exlatt.pcells import lattice, switch4

        super().__init__()
        self.description = "Exlatt switching-lattice cells"
        self.layout().register_pcell("switch4", switch4.Switch4())
        self.layout().register_pcell("lattice", lattice.Lattice())
        self.register(LIBRARY_NAME)


_library = None


def register():
    global _library
    if _library is None:
        _library = Library()
    return _library
