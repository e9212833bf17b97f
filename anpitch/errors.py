class AnpitchError(Exception):
    """An input the synthesiser refuses; the message is one line for the user."""
