* divider deck
