"""The project's own layout checks, beside the kit's decks that signoff runs."""
