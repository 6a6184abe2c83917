from model.blocks import Blocks, ModelError

__all__ = ["Blocks", "ModelError", "evaluate"]


def evaluate(blocks):
    """Every model figure that the model computes itself, for one corner's block figures."""
    from model.report import figures
    return figures(blocks)
