* no circuit at all
