# ------------------------------------------------------------------------------
# liberty_groups.py   Groups of a parsed Liberty, found by kind and name
# ------------------------------------------------------------------------------

from fortick import kit as kits


def name_of(group):
    return kits.unquote(group.args[0])


def only(group, kind, name=None):
    found = [item for item in group.get_groups(kind) if name is None or name_of(item) == name]
    assert len(found) == 1, f"{len(found)} {kind} groups named {name}"
    return found[0]
