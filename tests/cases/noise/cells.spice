* cell netlists of the noise deck tests
