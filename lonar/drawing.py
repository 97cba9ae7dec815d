# =============================================================================
# drawing.py    matplotlib for the project's plots
# =============================================================================

class DrawError(RuntimeError):
    pass


def pyplot():
    """pyplot on the Agg backend. A missing matplotlib is a DrawError, so
    that a target can report its figures first and then fail."""
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError as error:
        raise DrawError(f"matplotlib cannot be imported ({error}); "
                        f"install requirements.txt (pip install -r requirements.txt)") from error
    return plt
