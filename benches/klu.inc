* transients on KLU, since Sparse takes five times as long over the extracted core's coupling capacitors
* noise decks must not include this, because KLU breaks .noise
option klu
