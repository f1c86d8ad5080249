* Header with no models, for decks of ideal elements
