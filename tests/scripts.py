# Scripts loaded as modules

import importlib.util


def load_script(path, name):
    """The module of a script that is not in a package, run once under the name."""
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
