class RuleError(ValueError):
    """A parameter that breaks a kit rule; the message names the rule."""
