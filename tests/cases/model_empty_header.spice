* SAVIR model bench input: a header with no models
