"""Guard-ringed, wide-spaced slices for IHP SG13G2 and their QA decks."""

__version__ = "0.1.0"
