# PUF block model
